from pathlib import Path

import pytest

from tb import record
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
