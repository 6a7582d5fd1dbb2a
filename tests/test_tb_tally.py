from pathlib import Path

import pytest

from tb import record
from tb.lock_time import CASES as LOCK_CASES, LockTimeError, lock_times, report, summary
from tb.logic import figure, tally
from tb.simulate import outcomes

CASES = Path(__file__).parent / "cases"
EXPECTED = ["cold_125m", "band0_beyond", "dead_oscillator", "registers", "window_offsets"]


def test_outcomes_from_results():
    found = outcomes(CASES / "logic_results.xml", EXPECTED)
    assert found == {"cold_125m": True, "band0_beyond": False, "dead_oscillator": False,
                     "registers": False, "window_offsets": False}


@pytest.mark.parametrize("name", ["logic_results_truncated.xml", "no_such_results.xml"])
def test_outcomes_fail_every_case_of_a_broken_or_missing_file(name):
    assert outcomes(CASES / name, EXPECTED) == dict.fromkeys(EXPECTED, False)


def test_tally_counts_failed_checks_and_silent_failures():
    records = record.read(CASES / "logic_records.jsonl")
    found = outcomes(CASES / "logic_results.xml", EXPECTED)
    # cold_125m 1 failed check, band0_beyond 2, dead_oscillator and window_offsets failed
    # without a check, registers was skipped
    assert tally(found, records, lambda line: None) == 1 + 2 + 1 + 1 + 1


def test_tally_counts_a_passed_case_without_checks():
    assert tally({"cold_125m": True}, [], lambda line: None) == 1


def test_tally_names_the_set_of_each_case():
    lines = []
    records = [{"case": "cold_125m", "check": "lock within bound", "passed": False, "detail": "no lock"}]
    assert tally({"cold_125m": True}, records, lines.append, " on the ss set") == 1
    assert lines == ["  cold_125m on the ss set: lock within bound failed, no lock",
                     "case cold_125m on the ss set: FAIL, 1 checks"]


def test_tally_is_zero_only_when_every_check_passed():
    records = [{"case": "registers", "check": "a", "passed": True, "detail": ""}]
    assert tally({"registers": True}, records, lambda line: None) == 0


def test_figure_takes_the_last_value_of_its_case():
    records = [{"case": "a", "figure": "lock_s", "value": 2.0}, {"case": "b", "figure": "lock_s", "value": 3.0},
               {"case": "a", "figure": "lock_s", "value": 1.0}]
    assert figure(records, "a", "lock_s") == 1.0
    assert figure(records, "b", "lock_s") == 3.0
    assert figure(records, "c", "lock_s") is None


@pytest.mark.parametrize("name", ["logic_records_garbled.jsonl", "logic_records_no_kind.jsonl"])
def test_read_refuses_garbled_records(name):
    with pytest.raises(ValueError):
        record.read(CASES / name)


def test_read_of_a_missing_file_is_empty_so_its_cases_fail():
    records = record.read(CASES / "no_such_records.jsonl")
    assert records == []
    assert tally({"cold_125m": True}, records, lambda line: None) == 1


def test_lock_time_refuses_missing_parameters(tmp_path):
    from tb.lock_time import LockTimeError, measure

    with pytest.raises(LockTimeError):
        measure(tmp_path / "no_such_params.json", tmp_path / "work")


# lock time cases of the model bench

def lock_records(flag=18e-6, settled=15e-6, limit_passed=True):
    records = []
    for case in LOCK_CASES:
        records.append({"case": case, "check": "lock within bound", "passed": True, "detail": ""})
        if case == "loss_and_relock":
            records += [{"case": case, "figure": "relock_s", "value": 17e-6},
                        {"case": case, "figure": "relock_settle_s", "value": 14e-6}]
            continue
        records.append({"case": case, "check": "lock time within 25 us", "passed": True, "detail": ""})
        records += [{"case": case, "figure": "lock_s", "value": flag}, {"case": case, "figure": "settle_s", "value": settled}]
    if not limit_passed:
        records.append({"case": "retry_high_125m", "check": "lock time within 25 us", "passed": False, "detail": "26 us"})
    return records


def test_lock_time_summary_of_passing_cases():
    cases, failures = summary(lock_records(), dict.fromkeys(LOCK_CASES, True))
    assert failures == {}
    times = lock_times(cases)
    assert times["cold_125m"] == (pytest.approx(18e-6, rel=1e-12, abs=0), pytest.approx(15e-6, rel=1e-12, abs=0))
    assert "loss_and_relock" not in times


def test_lock_time_over_the_limit_keeps_its_figure_and_is_no_other_failure():
    records = lock_records(limit_passed=False)
    outcomes = dict.fromkeys(LOCK_CASES, True)
    outcomes["retry_high_125m"] = False
    cases, failures = summary(records, outcomes)
    assert failures == {}
    assert cases["retry_high_125m"]["lock_s"] == pytest.approx(18e-6, rel=1e-12, abs=0)


def test_lock_time_counts_a_silent_or_missing_case():
    outcomes = dict.fromkeys(LOCK_CASES, True)
    outcomes["retry_low_121m9"] = False
    records = [entry for entry in lock_records() if entry["case"] != "cold_128m1"]
    _, failures = summary(records, outcomes)
    assert set(failures) == {"retry_low_121m9", "cold_128m1"}


def test_lock_time_report_logs_both_times_and_takes_the_later():
    lines = []
    records = lock_records(flag=18e-6, settled=15e-6)
    records.append({"case": "retry_low_125m", "figure": "settle_s", "value": 24e-6})
    cases, failures = summary(records, dict.fromkeys(LOCK_CASES, True))
    case, seconds = report(cases, failures, lines.append)
    assert (case, seconds) == ("retry_low_125m", pytest.approx(24e-6, rel=1e-12, abs=0))
    assert len(lines) == len(LOCK_CASES)
    assert "flag 18.000 us, settled to 50 ps 24.000 us" in next(line for line in lines if line.startswith("retry_low_125m"))


def test_lock_time_refuses_a_case_without_a_time():
    records = [entry for entry in lock_records() if not (entry["case"] == "cold_125m" and entry.get("figure") == "settle_s")]
    cases, _ = summary(records, dict.fromkeys(LOCK_CASES, True))
    with pytest.raises(LockTimeError):
        lock_times(cases)
