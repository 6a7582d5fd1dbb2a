import pytest

from tb.figures import held, lock_rise, lock_time, settling, unknown_outputs, worst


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


# phase error settling

PS = 1e-12


def test_settling_known_answer():
    errors = [400 * PS, -300 * PS, 120 * PS, -60 * PS, 40 * PS, -20 * PS, 10 * PS, -5 * PS, 2 * PS, 1 * PS]
    assert settling(TIMES, errors, start=16e-9) == pytest.approx(48e-9, rel=1e-9, abs=0)


def test_settling_counts_a_late_excursion():
    errors = [400 * PS, 20 * PS, 10 * PS, 5 * PS, 2 * PS, 1 * PS, 60 * PS, 3 * PS, 2 * PS, 1 * PS]
    assert settling(TIMES, errors, start=0.0) == pytest.approx(112e-9, rel=1e-9, abs=0)
    assert settling(TIMES, [-error if index == 6 else error for index, error in enumerate(errors)],
                    start=0.0) == pytest.approx(112e-9, rel=1e-9, abs=0)


def test_settling_takes_the_tolerance_inclusive_and_from_the_start():
    errors = [0.0, 0.0, 0.0, 80 * PS, 50 * PS, -50 * PS, 0.0, 0.0, 0.0, 0.0]
    assert settling(TIMES, errors, start=0.0) == pytest.approx(64e-9, rel=1e-9, abs=0)
    assert settling(TIMES, errors, start=0.0, tolerance=100 * PS) == pytest.approx(0.0, rel=0, abs=1e-18)
    assert settling(TIMES, errors, start=40e-9, tolerance=100 * PS) == pytest.approx(8e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("times, errors, start", [
    ([], [], 0.0),
    (TIMES[:5], [0.0] * 4, 0.0),
    ([0.0, 2e-9, 1e-9, 3e-9], [0.0] * 4, 0.0),
    ([0.0, 1e-9, 1e-9, 3e-9], [0.0] * 4, 0.0),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.0, float("nan"), 0.0, 0.0], 0.0),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.0, None, 0.0, 0.0], 0.0),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.0, "1e-12", 0.0, 0.0], 0.0),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.0, True, 0.0, 0.0], 0.0),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.0] * 4, float("inf")),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.0] * 4, 5e-9),
])
def test_settling_refuses_garbled_traces(times, errors, start):
    with pytest.raises(ValueError):
        settling(times, errors, start)


def test_settling_refuses_a_trace_that_ends_outside_the_tolerance():
    with pytest.raises(ValueError):
        settling(TIMES, [0.0] * 9 + [51 * PS], start=0.0)


def test_settling_refuses_a_tolerance_that_is_not_positive():
    with pytest.raises(ValueError):
        settling(TIMES, [0.0] * 10, start=0.0, tolerance=0.0)


# latest lock over cases

def test_worst_takes_the_later_of_flag_and_settling():
    assert worst({"cold": (18e-6, 15e-6)}) == ("cold", pytest.approx(18e-6, rel=1e-12, abs=0))
    assert worst({"cold": (18e-6, 19e-6)}) == ("cold", pytest.approx(19e-6, rel=1e-12, abs=0))


@pytest.mark.parametrize("cases", [
    {"cold": (18e-6, 15e-6), "retry": (22e-6, 23e-6)},
    {"retry": (22e-6, 23e-6), "cold": (18e-6, 15e-6)},
    {"retry": (23e-6, 22e-6), "cold": (18e-6, 15e-6)},
    {"cold": (18e-6, 15e-6), "retry": (23e-6, 22e-6)},
])
def test_worst_in_either_order(cases):
    assert worst(cases) == ("retry", pytest.approx(23e-6, rel=1e-12, abs=0))


@pytest.mark.parametrize("cases", [
    {}, None, {"cold": 18e-6}, {"cold": (18e-6,)}, {"cold": (18e-6, None)},
    {"cold": (18e-6, float("nan"))}, {"cold": (-1e-6, 15e-6)}, {"cold": (18e-6, "15e-6")},
])
def test_worst_refuses_garbled_cases(cases):
    with pytest.raises(ValueError):
        worst(cases)
