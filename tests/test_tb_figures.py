import pytest

from tb.figures import held, lock_rise, lock_time, unknown_outputs


# unknown outputs

def test_unknown_outputs_names_every_output_with_an_unknown_bit():
    values = {"therm": "000000000000111", "trim": "01x1", "lock": "z", "rdata": "X000", "hold": "1"}
    assert unknown_outputs(values) == ["lock", "rdata", "trim"]


def test_unknown_outputs_empty_when_all_known():
    assert unknown_outputs({"lock": "0", "therm": "111111111111111"}) == []


@pytest.mark.parametrize("values", [{}, None, {"lock": ""}, {"lock": None}, {"lock": 0}])
def test_unknown_outputs_refuses_missing_values(values):
    with pytest.raises(ValueError):
        unknown_outputs(values)


# lock time

TIMES = [index * 16e-9 for index in range(10)]


def test_lock_time_known_answer():
    flags = [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]
    assert lock_time(TIMES, flags, start=16e-9) == pytest.approx(48e-9, rel=1e-9, abs=0)
    assert held(TIMES, flags) == pytest.approx(80e-9, rel=1e-9, abs=0)


def test_lock_time_takes_the_final_rise_after_a_drop():
    flags = [0, 1, 1, 0, 0, 0, 1, 1, 1, 1]
    assert lock_rise(TIMES, flags) == pytest.approx(96e-9, rel=1e-9, abs=0)
    assert lock_time(TIMES, flags, start=0.0) == pytest.approx(96e-9, rel=1e-9, abs=0)


def test_lock_time_is_not_the_first_rise():
    early = [0, 1, 0, 0, 0, 0, 0, 1, 1, 1]
    late = [0, 0, 0, 0, 0, 0, 0, 1, 1, 1]
    assert lock_rise(TIMES, early) == lock_rise(TIMES, late) == pytest.approx(112e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("times, flags", [
    ([], []),
    ([0.0], [1]),
    (TIMES[:5], [0, 0, 1, 1]),
    ([0.0, 2e-9, 1e-9, 3e-9], [0, 0, 1, 1]),
    ([0.0, 1e-9, 1e-9, 3e-9], [0, 0, 1, 1]),
    ([0.0, float("nan"), 2e-9, 3e-9], [0, 0, 1, 1]),
    ([0.0, 1e-9, 2e-9, 3e-9], [0, 0, 2, 1]),
    ([0.0, 1e-9, 2e-9, 3e-9], [0, 0, None, 1]),
])
def test_lock_time_refuses_garbled_traces(times, flags):
    with pytest.raises(ValueError):
        lock_time(times, flags, start=0.0)


@pytest.mark.parametrize("flags", [[0] * 10, [0, 0, 0, 1, 1, 1, 1, 1, 1, 0], [1] * 10])
def test_lock_time_refuses_a_trace_without_a_held_lock(flags):
    with pytest.raises(ValueError):
        lock_time(TIMES, flags, start=0.0)


def test_lock_time_refuses_a_start_after_the_rise():
    with pytest.raises(ValueError):
        lock_time(TIMES, [0, 0, 1, 1, 1, 1, 1, 1, 1, 1], start=100e-9)
