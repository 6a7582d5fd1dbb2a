"""Lock time of the logic closed around a fitted loop model: cold starts, retries from both rails and a relock."""

import sys
from pathlib import Path

from tb import simulate
from tb.figures import worst

# cases whose lock time counts, with their reference
TIMED_CASES = {
    "cold_121m9": 121.9e6, "cold_125m": 125e6, "cold_128m1": 128.1e6,
    "retry_low_121m9": 121.9e6, "retry_low_125m": 125e6, "retry_low_128m1": 128.1e6,
    "retry_high_121m9": 121.9e6, "retry_high_125m": 125e6, "retry_high_128m1": 128.1e6,
}
RELOCK_CASE = "loss_and_relock"
CASES = list(TIMED_CASES) + [RELOCK_CASE]

# lock_us carries this limit itself, so a case over it still gives its figure
LIMIT_CHECK = "lock time within 25 us"


class LockTimeError(RuntimeError):
    pass


def figure(records, case, name):
    values = [entry["value"] for entry in records if entry["case"] == case and entry.get("figure") == name]
    return values[-1] if values else None


def failed_checks(records, case):
    return [f"{entry['check']}: {entry['detail']}" for entry in records
            if entry["case"] == case and "check" in entry and not entry["passed"] and entry["check"] != LIMIT_CHECK]


def summary(records, outcomes):
    """{case: figures} of every case, and the failed checks of each case that has any.

    A case that failed or never reported without a failed check of its own counts as failed.
    """
    cases = {}
    failures = {}
    for case in CASES:
        checks = [entry for entry in records if entry["case"] == case and "check" in entry]
        failed = failed_checks(records, case)
        over = any(entry["check"] == LIMIT_CHECK and not entry["passed"] for entry in checks)
        if not failed and (not (outcomes.get(case) or over) or not checks):
            failed = ["failed without a check of its own (see its simulator log)"]
        if failed:
            failures[case] = failed
        names = ("relock_s", "relock_settle_s", "band") if case == RELOCK_CASE else (
            "lock_s", "settle_s", "settle_after_change_s", "band_left", "band", "vctrl_v")
        cases[case] = {name: figure(records, case, name) for name in names}
    return cases, failures


def lock_times(cases):
    """{case: (flag, settling)} of the cases whose lock time counts; a missing time is an error."""
    times = {}
    for case in TIMED_CASES:
        flag, settled = cases[case]["lock_s"], cases[case]["settle_s"]
        if flag is None or settled is None:
            raise LockTimeError(f"{case} gave no lock time")
        times[case] = (flag, settled)
    return times


def measure(params_path, work_dir):
    """(figures of every case, failed checks by case) for the LoopParams JSON at params_path."""
    params_path = Path(params_path)
    if not params_path.is_file():
        raise LockTimeError(f"no loop parameters at {params_path}")
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    runner = simulate.build(work)
    outcomes, records = simulate.run(runner, work, "tb.loop_cases", CASES, "lock_time", params=params_path)
    if not (work / "lock_time.xml").exists():
        raise LockTimeError(f"the lock time cases left no results, see {work / 'lock_time.log'}")
    return summary(records, outcomes)


def report(cases, failures, log):
    """Log both times of every case; returns the worst case and its lock time in seconds."""
    for case, values in cases.items():
        if case == RELOCK_CASE:
            flag, settled = values["relock_s"], values["relock_settle_s"]
            where = f"band {values['band']}"
        else:
            flag, settled = values["lock_s"], values["settle_s"]
            where = f"band {values['band']}" if values["band_left"] is None else f"band {values['band_left']} to {values['band']}"
        text = ", ".join(f"{label} {value * 1e6:.3f} us" if value is not None else f"{label} none"
                        for label, value in (("flag", flag), ("settled to 50 ps", settled)))
        after = values.get("settle_after_change_s")
        if after is not None:
            text += f", {after * 1e6:.3f} us after the last release or band change"
        log(f"{case}: {text}, {where}")
    for case, failed in failures.items():
        for line in failed:
            log(f"{case}: {line}")
    return worst(lock_times(cases))


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tb.lock_time LOOP_PARAMS_JSON WORK_DIR", file=sys.stderr)
        return 2
    try:
        cases, failures = measure(argv[1], argv[2])
        case, seconds = report(cases, failures, print)
    except (LockTimeError, simulate.SimulationError, ValueError) as error:
        print(f"lock time cannot be measured: {error}", file=sys.stderr)
        return 1
    print(f"lock_us = {seconds * 1e6:.3f} ({case})")
    print(f"failed cases = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
