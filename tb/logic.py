"""Logic bench: lint, synthesis read, reset test and the cases closed around the loop model."""

import os
import sys
from pathlib import Path

from model.params import LoopParams, ParamsError
from tb import simulate, vnear
from tb.harness import PARAMS_ENV

RESET_CASES = ["reset_fb2_undriven", "reset_fb2_low", "reset_fb2_high", "reset_fb2_toggling", "reset_ref2_still"]
LOOP_CASES = [
    "cold_121m9", "cold_125m", "cold_128m1",
    "band0_reaches", "band15_reaches", "band0_beyond", "band15_beyond",
    "dead_oscillator", "reference_above_bank", "reference_below_bank",
    "loss_without_relock", "loss_and_relock", "registers", "verdict_restart", "window_offsets",
]
COLD_CASES = ["cold_121m9", "cold_125m", "cold_128m1"]

# sets fitted by the model bench at each corner, each in its own simulator process
FITTED_CORNERS = ("tt", "ss", "ff")
FITTED_CASES = COLD_CASES + ["loss_and_relock"]
CASES_DIR = simulate.ROOT / "tests" / "cases"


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


def fitted_set(corner, trips):
    """Path of the set fitted at corner, once its vmon and vnear trips agree with the window bench's."""
    path = CASES_DIR / f"loop_params_{corner}.json"
    try:
        params = LoopParams.from_json(path)
    except ParamsError as error:
        raise CannotRun(str(error)) from None
    if params.corner != corner:
        raise CannotRun(f"{path.name} holds the {params.corner} set")
    if params.vnear_low_v is None:
        raise CannotRun(f"{path.name} carries no vnear trips")
    gap = vnear.disagreement(params, trips)
    if gap > vnear.AGREEMENT_V:
        raise CannotRun(f"the window trips of {path.name} lie {gap * 1e3:.1f} mV from the window bench's")
    return path, params


def run(work):
    start_cpu = simulate.cpu_seconds()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    failures = 0

    # fitted sets first, so that a missing one stops the bench before any simulation
    try:
        trips, trips_run = vnear.load()
    except vnear.TripsError as error:
        raise CannotRun(str(error)) from None
    sets = {corner: fitted_set(corner, trips) for corner in FITTED_CORNERS}

    # lint, read and compile
    for tool, check in (("verilator", simulate.lint), ("yosys", simulate.read), ("iverilog", simulate.compile_check)):
        complaints = check(work)
        for line in complaints:
            print(f"  {tool}: {line}")
        print(f"{tool} complaints: {len(complaints)}")
        failures += len(complaints)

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

    # cold starts and a relock on the sets fitted at each corner
    fitted = {}
    for corner, (path, params) in sets.items():
        found, entries = simulate.run(runner, work, "tb.loop_cases", FITTED_CASES, f"fitted_{corner}", params=path)
        if not (work / f"fitted_{corner}.xml").exists():
            raise CannotRun(f"the cases on the {corner} set left no results")
        failures += tally(found, entries, print, f" on the {corner} set")
        cases += len(found)
        fitted[corner] = (params, entries)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {len(unknown)}")
    print("lock times below come from the model: the z-domain loop model closed around the RTL in cocotb on Icarus")
    print(f"window trips typed in from the {trips_run}")
    print("plan: the plan's parameters, vnear trips inside its vmon trips by the window bench's separations at tt")
    for case in COLD_CASES:
        seconds = figure(records, case, "lock_s")
        if seconds is not None:
            print(f"lock_us_{case.removeprefix('cold_')} = {seconds * 1e6:.3f}")
    worst = figure(records, "window_offsets", "lock_s_worst")
    if worst:
        print(f"lock_us_window_worst = {worst * 1e6:.3f}")
    for corner, (params, entries) in fitted.items():
        print(f"{corner}: {params.source}, with its own vnear trips, "
              f"within {vnear.AGREEMENT_V * 1e3:.0f} mV of the window bench's")
        for case in COLD_CASES:
            seconds = figure(entries, case, "lock_s")
            reference = case.removeprefix("cold_")
            if seconds is not None:
                print(f"lock_us_{reference}_{corner} = {seconds * 1e6:.3f}")
                print(f"band_{reference}_{corner} = {figure(entries, case, 'band')}")
                print(f"vctrl_v_{reference}_{corner} = {figure(entries, case, 'vctrl_v'):.3f}")
        seconds = figure(entries, "loss_and_relock", "relock_s")
        if seconds is not None:
            print(f"relock_us_{corner} = {seconds * 1e6:.3f}")
            print(f"relock_band_{corner} = {figure(entries, 'loss_and_relock', 'band')}")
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
