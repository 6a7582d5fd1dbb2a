"""Logic bench: lint, synthesis read, reset test, the cases closed around the plan's loop model and the C bring-up."""

import os
import sys
from pathlib import Path

from tb import bringup, simulate
from tb.harness import PARAMS_ENV

RESET_CASES = ["reset_fb2_undriven", "reset_fb2_low", "reset_fb2_high", "reset_fb2_toggling", "reset_ref2_still"]
LOOP_CASES = [
    "cold_121m9", "cold_125m", "cold_128m1", "retry_low_125m", "retry_high_125m",
    "band0_reaches", "band15_reaches", "band0_beyond", "band15_beyond",
    "dead_oscillator", "reference_above_bank", "reference_below_bank",
    "loss_without_relock", "loss_and_relock", "reference_lost_hold", "reference_lost_relock",
    "registers", "verdict_restart", "window_offsets",
]
TIMED_CASES = ["cold_121m9", "cold_125m", "cold_128m1", "retry_low_125m", "retry_high_125m"]
BRINGUP_REFERENCES = ["121m9", "125m", "128m1"]
BRINGUP_CASES = [
    *(f"bringup_cold_{name}" for name in BRINGUP_REFERENCES),
    "bringup_dead_oscillator", "bringup_short_bound", "bringup_bad_inputs", "bringup_reference_lost",
]


class CannotRun(RuntimeError):
    pass


def tally(outcomes, records, log, label=""):
    """Failed checks, plus every case that failed or never reported without a failed check of its own."""
    failures = 0
    for case, passed in outcomes.items():
        name = f"{case}{label}"
        checks = [entry for entry in records if entry["case"] == case and "check" in entry]
        failed = [entry for entry in checks if not entry["passed"]]
        for entry in failed:
            log(f"  {name}: {entry['check']} failed, {entry['detail']}")
        failures += len(failed)
        if not failed and (not passed or not checks):
            log(f"  {name}: failed without a check of its own (see its simulator log)")
            failures += 1
        log(f"case {name}: {'pass' if passed and not failed else 'FAIL'}, {len(checks)} checks")
    return failures


def figure(records, case, name):
    values = [entry["value"] for entry in records if entry["case"] == case and entry.get("figure") == name]
    return values[-1] if values else None


def run(work):
    start_cpu = simulate.cpu_seconds()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    failures = 0

    # lint, read and compile
    for tool, check in (("verilator", simulate.lint), ("yosys", simulate.read), ("iverilog", simulate.compile_check)):
        complaints = check(work)
        for line in complaints:
            print(f"  {tool}: {line}")
        print(f"{tool} complaints: {len(complaints)}")
        failures += len(complaints)

    # the C routine, before any simulator
    try:
        library = bringup.build(work / "sw")
    except bringup.BuildError as error:
        raise CannotRun(f"the bring-up routine did not build: {error}") from None

    runner = simulate.build(work)

    # reset test, each scenario from power-up in its own simulator process
    unknown = set()
    for case in RESET_CASES:
        outcomes, records = simulate.run(runner, work, "tb.reset_cases", [case], case)
        found = figure(records, case, "unknown_outputs")
        if found is None:
            raise CannotRun(f"reset scenario {case} did not report")
        unknown.update(found)
        failures += tally(outcomes, records, print)

    # cases around the model, in one simulator process
    outcomes, records = simulate.run(runner, work, "tb.loop_cases", LOOP_CASES, "loop")
    if not (work / "loop.xml").exists():
        raise CannotRun("the loop cases left no results")
    failures += tally(outcomes, records, print)
    cases = len(RESET_CASES) + len(outcomes)

    # the C routine on the register port, in a simulator process of its own
    outcomes, routine_records = simulate.run(runner, work, "tb.bringup_cases", BRINGUP_CASES, "bringup",
                                             extra_env={bringup.LIBRARY_ENV: str(library)})
    if not (work / "bringup.xml").exists():
        raise CannotRun("the bring-up cases left no results")
    failures += tally(outcomes, routine_records, print)
    cases += len(outcomes)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {len(unknown)}")
    print("lock times below come from the model: the z-domain loop model closed around the RTL in cocotb on Icarus")
    print("plan: the plan's parameters, vnear trips 0.1 V inside its vmon trips, the bring-up's trim table")
    for case in TIMED_CASES:
        flag = figure(records, case, "lock_s")
        settled = figure(records, case, "settle_s")
        if flag is not None and settled is not None:
            name = case.removeprefix("cold_")
            print(f"lock_us_{name} = {max(flag, settled) * 1e6:.3f}")
            print(f"flag_us_{name} = {flag * 1e6:.3f}")
            print(f"settle_us_{name} = {settled * 1e6:.3f}")
    worst = figure(records, "window_offsets", "lock_s_worst")
    if worst:
        print(f"lock_us_window_worst = {worst * 1e6:.3f}")
    for case in ("reference_lost_hold", "reference_lost_relock"):
        dropped = figure(records, case, "drop_s")
        if dropped is not None:
            print(f"{case.removeprefix('reference_lost_')}_reference_drop_ns = {dropped * 1e9:.1f}")
    relocked = figure(records, "reference_lost_relock", "relock_s")
    if relocked is not None:
        print(f"relock_us_reference_returned = {relocked * 1e6:.3f}")
    print("lock times below come from the C bring-up routine: its start write to its first STATUS read that shows lock")
    for name in BRINGUP_REFERENCES:
        seconds = figure(routine_records, f"bringup_cold_{name}", "lock_s")
        if seconds is not None:
            print(f"bringup_lock_us_{name} = {seconds * 1e6:.3f}")
    print(f"cases = {cases}")
    print(f"cpu_s = {simulate.cpu_seconds() - start_cpu:.1f}")


def main():
    work = os.environ.get("SIGNOFF_DIR") or "build/logic"
    # the figures are printed as the plan's, so no fitted set may leak in
    os.environ.pop(PARAMS_ENV, None)
    try:
        run(work)
    except (CannotRun, simulate.SimulationError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
