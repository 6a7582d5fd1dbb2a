import numpy as np
import pytest

from measure import MeasureError, crossings, duty_cycle, frequency, paired, phase_error, trip_point, worst


def square(period, high, cycles, edge=10e-12, points=200, delay=0.0):
    """Trapezoid clock from 0 to 1.8 V whose 0.9 V crossings are exactly high apart."""
    corners_t, corners_v = [0.0], [0.0]
    for cycle in range(cycles):
        start = delay + cycle * period
        corners_t += [start, start + edge, start + high, start + high + edge]
        corners_v += [0.0, 1.8, 1.8, 0.0]
    corners_t.append(delay + cycles * period + period / 2)
    corners_v.append(0.0)
    time = np.union1d(np.linspace(0.0, corners_t[-1], cycles * points + 1), corners_t)
    return time, np.interp(time, corners_t, corners_v)


def sine(frequency_hz, cycles, points_per_cycle=47.3, phase=0.3):
    time = np.linspace(0.0, cycles / frequency_hz, int(cycles * points_per_cycle) + 1)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency_hz * time + phase)


GARBLED = [
    ("empty", [], []),
    ("too short", [0.0, 1.0], [0.0, 1.0]),
    ("mismatched", [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0]),
    ("two-dimensional", [[0.0, 1.0, 2.0]], [[0.0, 1.0, 0.0]]),
    ("nan value", [0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 0.0, 1.0]),
    ("nan time", [0.0, np.nan, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ("infinite value", [0.0, 1.0, 2.0, 3.0], [0.0, np.inf, 0.0, 1.0]),
    ("repeated time", [0.0, 1.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ("time going back", [0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
]


# paired

def test_paired_returns_float_arrays_in_order():
    first, second = paired([1, 2, 3], [4.5, 5.5, 6.5], 3, "x and y")
    assert first.dtype == float and second.dtype == float
    np.testing.assert_array_equal(first, [1.0, 2.0, 3.0])
    np.testing.assert_array_equal(second, [4.5, 5.5, 6.5])


@pytest.mark.parametrize("first, second, match", [
    ([1.0, 2.0, 3.0], [1.0, 2.0], "equal 1-D arrays of 3"),
    ([1.0, 2.0], [1.0, 2.0], "equal 1-D arrays of 3"),
    ([[1.0, 2.0, 3.0]], [[1.0, 2.0, 3.0]], "equal 1-D arrays"),
    ([1.0, 2.0, 3.0], [1.0, np.nan, 3.0], "not finite"),
    ([1.0, -np.inf, 3.0], [1.0, 2.0, 3.0], "not finite"),
    (["a", "b", "c"], [1.0, 2.0, 3.0], "could not convert"),
])
def test_paired_refuses(first, second, match):
    with pytest.raises(ValueError, match=match):
        paired(first, second, 3, "x and y")


def test_paired_names_what_it_checks():
    with pytest.raises(MeasureError, match="^bands and codes"):
        paired([1.0], [1.0, 2.0], 1, "bands and codes")


# crossings

def test_crossings_rise_and_fall_are_not_swapped():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 2.0, 0.0, 2.0, 0.0]
    np.testing.assert_allclose(crossings(time, value, 0.5, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(crossings(time, value, 0.5, "fall"), [1.75, 3.75])
    np.testing.assert_allclose(crossings(time, value, 0.5, "both"), [0.25, 1.75, 2.25, 3.75])


def test_crossings_default_is_rise():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [2.0, 0.0, 2.0, 0.0]
    np.testing.assert_allclose(crossings(time, value, 1.5), [1.75])


def test_crossings_follow_level():
    time = [0.0, 1.0, 2.0]
    value = [0.0, 2.0, 0.0]
    np.testing.assert_allclose(crossings(time, value, 1.5, "rise"), [0.75])
    np.testing.assert_allclose(crossings(time, value, 1.5, "fall"), [1.25])


def test_crossings_sample_on_level():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 2.0, 1.0]
    np.testing.assert_allclose(crossings(time, value, 1.0, "rise"), [1.0])
    np.testing.assert_allclose(crossings(time, value, 1.0, "fall"), [])


def test_crossings_none():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.9).size == 0


def test_crossings_unknown_edge():
    with pytest.raises(MeasureError, match="unknown edge"):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "rising")


@pytest.mark.parametrize("case, time, value", GARBLED, ids=[case[0] for case in GARBLED])
def test_crossings_garbled_input(case, time, value):
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5)


# frequency

def test_frequency_4ghz():
    time, value = sine(4e9, 40)
    assert frequency(time, value, 0.9) == pytest.approx(4e9, rel=1e-4, abs=0)


def test_frequency_125mhz_clock():
    time, value = square(8e-9, 4e-9, 10)
    assert frequency(time, value, 0.9) == pytest.approx(125e6, rel=1e-9, abs=0)


def test_frequency_window():
    slow_t, slow_v = sine(1e9, 20, points_per_cycle=100, phase=0.0)
    fast_t, fast_v = sine(2e9, 40, points_per_cycle=100, phase=0.0)
    time = np.concatenate([slow_t, slow_t[-1] + fast_t[1:]])
    value = np.concatenate([slow_v, fast_v[1:]])
    assert frequency(time, value, 0.9, stop=19.5e-9) == pytest.approx(1e9, rel=1e-3, abs=0)
    assert frequency(time, value, 0.9, start=20.5e-9) == pytest.approx(2e9, rel=1e-3, abs=0)


def test_frequency_too_few_edges():
    time, value = square(1e-9, 0.5e-9, 4)
    with pytest.raises(MeasureError, match="rising edges"):
        frequency(time, value, 0.9)
    assert frequency(time, value, 0.9, least_cycles=3) == pytest.approx(1e9, rel=1e-9, abs=0)


def test_frequency_window_leaves_too_few_edges():
    time, value = square(1e-9, 0.5e-9, 20)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.9, start=17e-9)


def test_frequency_flat_signal():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(MeasureError):
        frequency(time, np.full_like(time, 1.8), 0.9)


@pytest.mark.parametrize("case, time, value", GARBLED, ids=[case[0] for case in GARBLED])
def test_frequency_garbled_input(case, time, value):
    with pytest.raises(MeasureError):
        frequency(time, value, 0.5)


# duty_cycle

@pytest.mark.parametrize("high, expected", [(75e-12, 30.0), (175e-12, 70.0), (125e-12, 50.0)])
def test_duty_cycle_known(high, expected):
    time, value = square(250e-12, high, 12)
    assert duty_cycle(time, value, 0.9) == pytest.approx(expected, rel=1e-8, abs=0)


def test_duty_cycle_ignores_partial_cycles():
    time, value = square(250e-12, 75e-12, 12, delay=200e-12)
    time, value = time[time > 100e-12], value[time > 100e-12]
    assert duty_cycle(time, value, 0.9) == pytest.approx(30.0, rel=1e-8, abs=0)


def test_duty_cycle_start():
    first_t, first_v = square(1e-9, 0.3e-9, 8, points=400)
    second_t, second_v = square(1e-9, 0.6e-9, 8, points=400)
    time = np.concatenate([first_t, first_t[-1] + second_t[1:]])
    value = np.concatenate([first_v, second_v[1:]])
    # eight 0.3 ns and seven 0.6 ns high times between rises at 0.005 ns and 15.505 ns
    assert duty_cycle(time, value, 0.9) == pytest.approx(100 * (8 * 0.3 + 7 * 0.6) / 15.5, rel=1e-8, abs=0)
    assert duty_cycle(time, value, 0.9, start=first_t[-1]) == pytest.approx(60.0, rel=1e-8, abs=0)


def test_duty_cycle_too_few_edges():
    time, value = square(250e-12, 75e-12, 4)
    with pytest.raises(MeasureError, match="rising edges"):
        duty_cycle(time, value, 0.9)
    with pytest.raises(MeasureError):
        duty_cycle(*square(250e-12, 75e-12, 12), 0.9, start=2.5e-9)


@pytest.mark.parametrize("case, time, value", GARBLED, ids=[case[0] for case in GARBLED])
def test_duty_cycle_garbled_input(case, time, value):
    with pytest.raises(MeasureError):
        duty_cycle(time, value, 0.5)


# phase_error

def test_phase_error_sign():
    reference = np.arange(1, 11) * 8e-9
    np.testing.assert_allclose(phase_error(reference, reference + 20e-12), 20e-12, rtol=1e-9)
    np.testing.assert_allclose(phase_error(reference, reference - 20e-12), -20e-12, rtol=1e-9)


def test_phase_error_takes_nearest_edge():
    np.testing.assert_allclose(phase_error([8e-9], [7.9e-9, 8.3e-9]), [-0.1e-9], rtol=1e-9)
    np.testing.assert_allclose(phase_error([8e-9], [7.7e-9, 8.1e-9]), [0.1e-9], rtol=1e-9)


def test_phase_error_one_value_per_reference_edge():
    reference = [8e-9, 16e-9, 24e-9]
    feedback = [8.01e-9, 15.97e-9, 24.05e-9, 32.0e-9]
    np.testing.assert_allclose(phase_error(reference, feedback), [10e-12, -30e-12, 50e-12],
                               rtol=1e-6)


def test_phase_error_beyond_the_feedback_edges():
    np.testing.assert_allclose(phase_error([0.0, 30e-9], [8e-9, 16e-9]), [8e-9, -14e-9], rtol=1e-9)


@pytest.mark.parametrize("reference, feedback", [
    ([], [8e-9]),
    ([8e-9], []),
    ([8e-9, np.nan], [8e-9, 16e-9]),
    ([8e-9, 16e-9], [8e-9, np.inf]),
    ([8e-9, 16e-9], [16.02e-9, 8.02e-9]),
    ([16e-9, 8e-9], [8.02e-9, 16.02e-9]),
    ([8e-9, 8e-9], [8.02e-9, 16.02e-9]),
    ([[8e-9, 16e-9]], [8.02e-9, 16.02e-9]),
])
def test_phase_error_garbled_input(reference, feedback):
    with pytest.raises(MeasureError):
        phase_error(reference, feedback)


# worst

@pytest.mark.parametrize("values, expected", [
    ([2e-12, -5e-12], -5e-12),
    ([-5e-12, 2e-12], -5e-12),
    ([5.0, -2.0], 5.0),
    ([-2.0, 5.0], 5.0),
    ([1.0, -3.0, 2.0], -3.0),
    ([-1.0, 3.0, -2.0], 3.0),
    ([0.7], 0.7),
])
def test_worst_keeps_sign(values, expected):
    assert worst(values) == expected


def test_worst_of_a_grid():
    assert worst([[1.0, 2.0], [3.0, -4.0]]) == -4.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan, -3.0], [np.inf], [-np.inf, 2.0]])
def test_worst_garbled_input(values):
    with pytest.raises(MeasureError):
        worst(values)


def test_trip_point_edges():
    sweep = np.linspace(0, 1.8, 181)
    rising = np.where(sweep > 1.45, 1.8, 0.0)
    falling = np.where(sweep < 0.35, 1.8, 0.0)
    assert trip_point(sweep, rising, 0.9, "rise") == pytest.approx(1.455, abs=0.006, rel=1e-6)
    assert trip_point(sweep, falling, 0.9, "fall") == pytest.approx(0.345, abs=0.006, rel=1e-6)
    with pytest.raises(MeasureError):
        trip_point(sweep, rising, 0.9, "fall")
    with pytest.raises(MeasureError):
        trip_point(sweep, np.zeros_like(sweep), 0.9, "rise")
    glitch = rising.copy()
    glitch[20] = 1.8
    with pytest.raises(MeasureError):
        trip_point(sweep, glitch, 0.9, "rise")
