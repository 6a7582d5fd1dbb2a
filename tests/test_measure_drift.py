import numpy as np
import pytest

from measure import MeasureError
from measure.drift import (Tuning, frozen_reach, hold_shift, least_reach, locked_bands, reach_left,
                           search_results, verdict_band)

# linear bands: 50 MHz apart at the 0.9 V hold point, 150 MHz/V, measured at the five window levels
WINDOW = {"hold_v": 0.9, "inner_low_v": 0.47, "inner_high_v": 1.33, "low_v": 0.37, "high_v": 1.43}
LEVELS = np.array([0.37, 0.47, 0.9, 1.33, 1.43])
STEP_HZ = 50e6
KVCO = 150e6
M = 192


def linear(top_hz, bands=range(2, 11), **window):
    """Band n at top_hz - n steps at the hold point."""
    curves = {band: (LEVELS, top_hz - STEP_HZ * band + KVCO * (LEVELS - 0.9)) for band in bands}
    return Tuning(curves, **(WINDOW | window))


# the hot die 20 MHz (0.4 step) faster than the cold one
COLD = linear(4.30e9)
HOT = linear(4.32e9)


def test_search_count_rule():
    target = 4.0e9
    # band 6 half a count, one and a half counts and two and a half counts below the target
    assert search_results(linear(target * (M - 0.5) / M + 6 * STEP_HZ), target) == [6]
    assert search_results(linear(target * (M - 1.5) / M + 6 * STEP_HZ), target) == [5, 6]
    assert search_results(linear(target * (M - 2.5) / M + 6 * STEP_HZ), target) == [5]


def test_search_and_verdicts_at_both_temperatures():
    assert locked_bands(COLD, 4.03e9) == [5, 6]
    assert locked_bands(HOT, 4.03e9) == [6]


def test_verdict_moves_to_the_neighbour():
    narrow = linear(4.30e9, inner_low_v=0.8, inner_high_v=1.0)
    # band 6 holds 4.0 GHz, and its inner window reaches only 15 MHz either side
    assert verdict_band(narrow, 6, 4.04e9) == 5
    assert verdict_band(narrow, 6, 3.96e9) == 7
    assert verdict_band(narrow, 6, 4.01e9) == 6
    # between two inner windows no verdict locks
    with pytest.raises(MeasureError):
        verdict_band(narrow, 6, 4.025e9)


def test_reference_out_of_reach_fails_the_search():
    with pytest.raises(MeasureError):
        locked_bands(linear(4.30e9, bands=range(0, 4)), 4.5e9)
    assert locked_bands(linear(4.30e9, bands=range(0, 4)), 4.35e9) == [0]


def test_frozen_reach_known_answer_in_both_orders():
    cold_hot = frozen_reach(COLD, HOT, 4.03e9)
    assert sorted(cold_hot) == [5, 6]
    assert cold_hot[5] == pytest.approx((0.79, 2.39), rel=1e-9, abs=0)
    assert cold_hot[6] == pytest.approx((1.79, 1.39), rel=1e-9, abs=0)
    hot_cold = frozen_reach(HOT, COLD, 4.03e9)
    assert sorted(hot_cold) == [6]
    assert hot_cold[6] == pytest.approx((2.19, 0.99), rel=1e-9, abs=0)


def test_least_reach_picks_the_worst_in_both_orders():
    cases = {"cold_hot": frozen_reach(COLD, HOT, 4.03e9), "hot_cold": frozen_reach(HOT, COLD, 4.03e9)}
    assert least_reach(cases) == ("cold_hot", 5, pytest.approx(0.79, rel=1e-9, abs=0))
    assert least_reach(dict(reversed(cases.items()))) == ("cold_hot", 5, pytest.approx(0.79, rel=1e-9, abs=0))
    above = {"a": {3: (1.5, 0.4)}, "b": {4: (0.6, 2.0)}}
    assert least_reach(above) == ("a", 3, pytest.approx(0.4, rel=1e-9, abs=0))
    assert least_reach(dict(reversed(above.items()))) == ("a", 3, pytest.approx(0.4, rel=1e-9, abs=0))


def test_hold_shift_in_cold_steps():
    shift = hold_shift(COLD, HOT)
    assert sorted(shift) == list(range(3, 10))
    assert all(value == pytest.approx(0.4, rel=1e-9, abs=0) for value in shift.values())
    assert hold_shift(HOT, COLD)[5] == pytest.approx(-0.4, rel=1e-9, abs=0)


def test_unmeasured_bands_fail():
    # band 6 can end the search for 4.03 GHz only if band 7 drops, and band 7 is missing
    with pytest.raises(MeasureError):
        search_results(linear(4.30e9, bands=range(5, 7)), 4.03e9)
    with pytest.raises(MeasureError):
        search_results(linear(4.30e9, bands=range(7, 10)), 4.03e9)
    with pytest.raises(MeasureError):
        reach_left(linear(4.30e9, bands=range(5, 7)), 6, 4.03e9)


def test_garbled_input_fails():
    curves = {band: (LEVELS, 4.3e9 - STEP_HZ * band + KVCO * (LEVELS - 0.9)) for band in range(2, 6)}
    garbled = dict(curves)
    garbled[3] = (LEVELS, np.where(LEVELS > 1, np.nan, curves[3][1]))
    with pytest.raises(MeasureError):
        Tuning(garbled, **WINDOW)
    gap = {band: curves[band] for band in (2, 3, 5)}
    with pytest.raises(MeasureError):
        Tuning(gap, **WINDOW)
    rising = {band: (LEVELS, curves[5 - band + 2][1]) for band in curves}
    with pytest.raises(MeasureError):
        Tuning(rising, **WINDOW)
    short = dict(curves)
    short[4] = (LEVELS, curves[4][1][:-1])
    with pytest.raises(MeasureError):
        Tuning(short, **WINDOW)
    with pytest.raises(MeasureError):
        Tuning(curves, **(WINDOW | {"inner_low_v": 0.3}))
    with pytest.raises(MeasureError):
        Tuning({}, **WINDOW)
    with pytest.raises(MeasureError):
        COLD.at(5, 1.6)
    with pytest.raises(MeasureError):
        locked_bands(COLD, float("nan"))
    with pytest.raises(MeasureError):
        least_reach({})
    with pytest.raises(MeasureError):
        least_reach({"a": {3: (np.nan, 1.0)}})
