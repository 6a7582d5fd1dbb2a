"""Cold-start lock time of the logic closed around a fitted loop model."""

from pathlib import Path

from tb import simulate

CASES = {"cold_121m9": 121.9e6, "cold_125m": 125e6, "cold_128m1": 128.1e6}


class LockTimeError(RuntimeError):
    pass


def measure(params_path, work_dir):
    """{reference in Hz: seconds from CTRL.start to lock} for the three cold starts with the given LoopParams JSON."""
    params_path = Path(params_path)
    if not params_path.is_file():
        raise LockTimeError(f"no loop parameters at {params_path}")
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    runner = simulate.build(work)
    outcomes, records = simulate.run(runner, work, "tb.loop_cases", list(CASES), "lock_time", params=params_path)
    times = {}
    for case, fref_hz in CASES.items():
        values = [entry["value"] for entry in records if entry["case"] == case and entry.get("figure") == "lock_s"]
        if not values:
            failed = [entry["detail"] for entry in records if entry["case"] == case and "check" in entry and not entry["passed"]]
            raise LockTimeError(f"{case} did not lock: {'; '.join(failed) or 'no result, see ' + str(work / 'lock_time.log')}")
        times[fref_hz] = values[-1]
    return times
