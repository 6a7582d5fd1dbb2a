import numpy as np
import pytest

from bench.measure import MeasureError
from bench.measure_loop import average_power, settled_errors, solve_lock

PERIOD = 8e-9


def edges(count, offset=0.0):
    return np.arange(count) * PERIOD + 1e-9 + offset


def test_settled_errors_sign_and_window():
    ref = edges(40)
    fb = ref + 30e-12
    fb[-5:] -= 80e-12
    used, errors = settled_errors(ref, fb, stop=ref[-1] + 5e-9, period=PERIOD, cycles=32)
    assert used.size == 32
    assert used[-1] == ref[-1]
    assert errors[0] == pytest.approx(30e-12)
    assert errors[-1] == pytest.approx(-50e-12)


def test_settled_errors_drops_edges_near_the_end():
    ref = edges(40)
    fb = ref - 20e-12
    used, _ = settled_errors(ref, fb, stop=ref[-1] + 1e-9, period=PERIOD, cycles=32)
    assert used[-1] == ref[-2]


def test_settled_errors_needs_enough_edges():
    ref = edges(20)
    with pytest.raises(MeasureError):
        settled_errors(ref, ref, stop=ref[-1] + PERIOD, period=PERIOD)
    with pytest.raises(MeasureError):
        settled_errors(edges(40), edges(3), stop=edges(40)[-1] + PERIOD, period=PERIOD)
    with pytest.raises(MeasureError):
        settled_errors(edges(40), [np.nan] * 40, stop=1e-6, period=PERIOD)


def test_average_power_known_answer():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -2e-3, -6e-3)
    assert average_power(time, current, 1.8, 0, 10e-9) == pytest.approx(7.2e-3, rel=0.02)
    assert average_power(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(10.8e-3, rel=1e-6)


def test_average_power_rejects_bad_input():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        average_power(time, np.ones(100), 1.8, 0, 5e-9)
    with pytest.raises(MeasureError):
        average_power(time, np.ones(101), 1.8, 0, 20e-9)
    with pytest.raises(MeasureError):
        average_power(time, np.full(101, np.nan), 1.8, 0, 5e-9)


def test_solve_lock_rising_and_falling():
    values = np.array([0.7, 0.9, 1.1])
    rising = 4.0e9 + 130e6 * (values - 0.95)
    root, gain = solve_lock(values, rising, 4.0e9)
    assert root == pytest.approx(0.95, abs=1e-6)
    assert gain == pytest.approx(130e6, rel=1e-6)
    root, gain = solve_lock(values[::-1], rising[::-1], 4.0e9)
    assert root == pytest.approx(0.95, abs=1e-6)
    falling = 4.0e9 - 130e6 * (values - 0.8)
    root, gain = solve_lock(values, falling, 4.0e9)
    assert root == pytest.approx(0.8, abs=1e-6)
    assert gain == pytest.approx(-130e6, rel=1e-6)


def test_solve_lock_rejects_bad_curves():
    with pytest.raises(MeasureError):
        solve_lock([0.7, 0.9], [3.9e9, 4.0e9], 4.0e9)
    with pytest.raises(MeasureError):
        solve_lock([0.7, 0.9, 1.1], [3.9e9, 4.1e9, 3.95e9], 4.0e9)
    with pytest.raises(MeasureError):
        solve_lock([0.7, 0.9, 1.1], [3.0e9, 3.01e9, 3.02e9], 4.0e9)
    with pytest.raises(MeasureError):
        solve_lock([0.7, 0.9, 1.1], [3.0e9, np.nan, 3.02e9], 4.0e9)
