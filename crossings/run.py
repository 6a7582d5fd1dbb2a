#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossing corners, one run at a time, outside CI."""

import argparse
import shlex
import subprocess
import sys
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
    ("oscillator", "osc", ["ss_cold", "ff_hot_low", "tt_rc_high", "tt_rc_low"]),
    ("pump", "pump", ["ss_cold", "ff_hot_low", "tt_rc_high", "tt_rc_low"]),
    ("loop", "loop", ["ss_cold", "ff_hot_low", "tt_rc_high", "tt_rc_low"]),
]


def command(bench, crossing):
    return ["signoff", "sim", CONFIG, bench, "--samples", "0", "-j", "1",
            *CROSSINGS[crossing][1], "--out", str(OUT / f"{bench}-{crossing}")]


def run(block, bench, crossing, summary):
    words = command(bench, crossing)
    print("$ " + shlex.join(words), flush=True)
    result = subprocess.run(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (ROOT / OUT / f"{bench}-{crossing}.log").write_text(result.stdout)
    print(result.stdout, flush=True)

    # signoff's own table of the rows, as it leaves it for datasheets
    table = ROOT / OUT / f"{bench}-{crossing}" / "spec" / "table.md"
    summary.write(f"## {block}, {bench} bench, {CROSSINGS[crossing][0]}\n\n`{shlex.join(words)}` "
                  f"exited {result.returncode}\n\n")
    if table.exists():
        summary.write(table.read_text().strip() + "\n\n")
    else:
        summary.write("no table was written\n\n")
    figures = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} ")]
    summary.write("\n".join(f"    {line}" for line in figures) + "\n\n")
    return table.exists()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", help="benches to run (default: buffer and divider)")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS),
                        help="only these crossings")
    args = parser.parse_args()
    benches = args.benches or ["buffer", "divider"]
    known = {bench for _, bench, _ in BLOCKS}
    unknown = sorted(set(benches) - known)
    if unknown:
        parser.error(f"no crossings for {' '.join(unknown)}")

    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    missing = []
    with open(ROOT / OUT / f"summary-{'-'.join(benches)}.md", "w") as summary:
        for block, bench, crossings in BLOCKS:
            if bench not in benches:
                continue
            for crossing in crossings:
                if args.crossing and crossing not in args.crossing:
                    continue
                if not run(block, bench, crossing, summary):
                    missing.append(f"{bench} at {crossing}")
    if missing:
        print("no table from " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
