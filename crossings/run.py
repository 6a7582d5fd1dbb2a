#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossing corners, outside CI."""

import argparse
import hashlib
import os
import shlex
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/aubclk.toml"
OUT = Path("build/crossings")

CROSSINGS = {
    "ss_cold": ("ss at -40 C", ["--corner", "ss", "--at", "temp=-40"]),
    "ff_hot_low": ("ff at 125 C and 1.71 V", ["--corner", "ff", "--at", "temp=125", "--at", "vdd=1.71"]),
    "tt_rc_high": ("tt, res and cap high", ["--corner", "tt_rc_high"]),
    "tt_rc_low": ("tt, res and cap low", ["--corner", "tt_rc_low"]),
    "sf": ("sf", ["--corner", "sf"]),
    "fs": ("fs", ["--corner", "fs"]),
}

# block, bench and crossings; sf and fs bear on the duty cycle alone
BLOCKS = [
    ("output buffer", "buffer", list(CROSSINGS)),
    ("feedback divider", "divider", ["ss_cold", "ff_hot_low", "tt_rc_high", "tt_rc_low"]),
    ("vctrl window comparators", "window", ["ss_cold", "ff_hot_low", "tt_rc_high", "tt_rc_low"]),
    ("oscillator", "osc", ["ss_cold", "ff_hot_low", "tt_rc_high", "tt_rc_low"]),
    ("pump", "pump", ["ss_cold", "ff_hot_low", "tt_rc_high", "tt_rc_low"]),
    ("loop", "loop", ["ss_cold", "ff_hot_low", "tt_rc_high", "tt_rc_low"]),
]

printing = threading.Lock()


@dataclass
class Outcome:
    block: str
    bench: str
    crossing: str
    words: list
    returncode: int
    output: str
    cpu_s: float
    wall_s: float


def command(bench, crossing):
    return ["signoff", "sim", CONFIG, bench, "--samples", "0", "-j", "1",
            *CROSSINGS[crossing][1], "--out", str(OUT / f"{bench}-{crossing}")]


def say(text):
    with printing:
        print(text, flush=True)


def run(block, bench, crossing):
    words = command(bench, crossing)
    log = ROOT / OUT / f"{bench}-{crossing}.log"
    say("$ " + shlex.join(words))
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(words, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)

        # wait4 gives the cpu of this run's own tree (signoff, the bench and its ngspice decks),
        # which stays apart from the other runs going on beside it
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    with open(log, "a") as handle:
        handle.write(f"cpu {cpu:.1f} s, wall {wall:.1f} s, exit {process.returncode}\n")
    output = log.read_text()
    say(output)
    return Outcome(block, bench, crossing, words, process.returncode, output, cpu, wall)


def netlist_digests():
    lines = []
    for path in sorted((ROOT / "spice").glob("*.sp")):
        digest = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
        lines.append(f"    {path.relative_to(ROOT)} {digest}")
    return "\n".join(lines)


def write_summary(path, outcomes):
    with open(path, "w") as summary:
        summary.write("netlists (sha256, first 12 digits)\n\n" + netlist_digests() + "\n\n")
        for outcome in outcomes:
            summary.write(f"## {outcome.block}, {outcome.bench} bench, {CROSSINGS[outcome.crossing][0]}\n\n"
                          f"`{shlex.join(outcome.words)}` exited {outcome.returncode}, "
                          f"cpu {outcome.cpu_s:.1f} s, wall {outcome.wall_s:.1f} s\n\n")

            # signoff's own table of the rows, as it leaves it for datasheets
            table = ROOT / OUT / f"{outcome.bench}-{outcome.crossing}" / "spec" / "table.md"
            if table.exists():
                summary.write(table.read_text().strip() + "\n\n")
            else:
                summary.write("no table was written\n\n")
            figures = [line for line in outcome.output.splitlines() if line.startswith(f"{outcome.bench} ")]
            summary.write("\n".join(f"    {line}" for line in figures) + "\n\n")

        summary.write("## cpu\n\n| Bench | Crossing | CPU (s) | Wall (s) | Exit |\n|---|---|---|---|---|\n")
        for outcome in outcomes:
            summary.write(f"| {outcome.bench} | {outcome.crossing} | {outcome.cpu_s:.1f} | "
                          f"{outcome.wall_s:.1f} | {outcome.returncode} |\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", help="benches to run (default: buffer and divider)")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS),
                        help="only these crossings")
    parser.add_argument("--jobs", type=int, default=1,
                        help="runs side by side, each one ngspice deck at a time (default 1)")
    args = parser.parse_args()
    benches = args.benches or ["buffer", "divider"]
    known = {bench for _, bench, _ in BLOCKS}
    unknown = sorted(set(benches) - known)
    if unknown:
        parser.error(f"no crossings for {' '.join(unknown)}")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    runs = [(block, bench, crossing)
            for block, bench, crossings in BLOCKS if bench in benches
            for crossing in crossings if not args.crossing or crossing in args.crossing]
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(lambda job: run(*job), runs))

    write_summary(ROOT / OUT / f"summary-{'-'.join(benches)}.md", outcomes)
    missing = [f"{outcome.bench} at {outcome.crossing}" for outcome in outcomes
               if not (ROOT / OUT / f"{outcome.bench}-{outcome.crossing}" / "spec" / "table.md").exists()]
    if missing:
        print("no table from " + ", ".join(missing), file=sys.stderr)

    # a time-out or a figure that signoff would not judge still leaves a table
    unmeasured = [f"{line.split(',')[0].removeprefix('row ')} ({outcome.bench} at {outcome.crossing})"
                  for outcome in outcomes for line in outcome.output.splitlines()
                  if line.startswith("row ") and ", not measured" in line]
    if unmeasured:
        print("not measured: " + ", ".join(unmeasured), file=sys.stderr)
    return 1 if missing or unmeasured else 0


if __name__ == "__main__":
    sys.exit(main())
