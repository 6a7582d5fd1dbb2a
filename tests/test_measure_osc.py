import numpy as np
import pytest

from bench.measure import MeasureError
from bench.measure_osc import (band_steps, kvco, kvco_ratio, largest_pair, overlap_pct,
                               reach_steps, saturation_margin)

# linear band: 4.0 GHz at 0.9 V, 150 MHz/V
VCTRL = np.array([0.37, 0.5, 0.7, 0.9, 1.1, 1.3, 1.43])
LINEAR = 4.0e9 + 150e6 * (VCTRL - 0.9)


def test_band_steps_known_spacing():
    steps = band_steps([4.10e9, 4.05e9, 3.95e9])
    assert steps == pytest.approx([50e6, 75e6, 100e6], abs=0, rel=1e-6)


def test_band_steps_rising_hold_raises():
    with pytest.raises(MeasureError):
        band_steps([4.0e9, 4.05e9, 3.9e9])


def test_reach_steps_linear():
    below, above = reach_steps(VCTRL, LINEAR, 0.9, 0.37, 1.43, 46e6)
    assert below == pytest.approx(150e6 * 0.53 / 46e6, abs=0, rel=1e-6)
    assert above == pytest.approx(150e6 * 0.53 / 46e6, abs=0, rel=1e-6)


def test_reach_steps_catches_half_gain_and_order():
    half = 4.0e9 + 75e6 * (VCTRL - 0.9)
    below, _ = reach_steps(VCTRL, half, 0.9, 0.37, 1.43, 46e6)
    assert below == pytest.approx(0.864, rel=1e-3, abs=0)
    # levels given out of order give the same answer
    shuffled = np.array([3, 0, 6, 1, 5, 2, 4])
    assert reach_steps(VCTRL[shuffled], LINEAR[shuffled], 0.9, 0.37, 1.43, 46e6)[0] == pytest.approx(1.728, rel=1e-3, abs=0)


def test_reach_steps_falling_curve_is_negative():
    below, above = reach_steps(VCTRL, LINEAR[::-1], 0.9, 0.37, 1.43, 46e6)
    assert below < 0 and above < 0


def test_reach_steps_window_outside_sweep_raises():
    with pytest.raises(MeasureError):
        reach_steps(VCTRL, LINEAR, 0.9, 0.30, 1.43, 46e6)


def test_overlap_known_and_worst_in_both_orders():
    hold = np.array([4.10e9, 4.05e9, 4.00e9])
    low = np.array([4.06e9, 4.01e9, 3.96e9])
    high = np.array([4.14e9, 4.07e9, 4.03e9])
    result = overlap_pct(low, high, hold)
    assert result == pytest.approx([20.0, 40.0], abs=0, rel=1e-6)
    assert np.min(result) == pytest.approx(20.0, abs=0, rel=1e-6)
    flipped = overlap_pct(np.array([4.06e9, 4.02e9, 3.96e9]), np.array([4.14e9, 4.07e9, 4.04e9]), hold)
    assert flipped == pytest.approx([20.0, 40.0], abs=0, rel=1e-6)
    assert overlap_pct(low, np.array([4.14e9, 4.08e9, 4.01e9]), hold) == pytest.approx([40.0, 0.0], abs=0, rel=1e-6)


def test_overlap_gap_is_negative():
    hold = np.array([4.10e9, 4.05e9])
    assert overlap_pct([4.08e9, 4.03e9], [4.12e9, 4.07e9], hold) == pytest.approx([-20.0], abs=0, rel=1e-6)


def test_overlap_mismatched_input_raises():
    with pytest.raises(MeasureError):
        overlap_pct([4.0e9], [4.1e9, 4.2e9], [4.05e9, 4.0e9])
    with pytest.raises(MeasureError):
        overlap_pct([4.0e9, np.nan], [4.1e9, 4.0e9], [4.05e9, 4.0e9])


def test_kvco_known_slope():
    assert kvco(VCTRL, LINEAR, 0.9) == pytest.approx(150e6, abs=0, rel=1e-6)
    assert kvco(VCTRL, 2 * LINEAR, 0.9) == pytest.approx(300e6, abs=0, rel=1e-6)


def test_kvco_at_sweep_edge_raises():
    with pytest.raises(MeasureError):
        kvco(VCTRL, LINEAR, 0.37)


def test_kvco_ratio_flat_and_bent_in_both_orders():
    assert kvco_ratio(VCTRL, LINEAR, 0.9, 46e6) == pytest.approx(1.0, abs=0, rel=1e-6)
    slopes = np.array([100e6, 120e6, 150e6, 200e6, 150e6, 120e6])
    freq = 4.0e9 + np.concatenate([[0.0], np.cumsum(slopes * np.diff(VCTRL))])
    # lock range 0.528 to 1.171 V: 111.3 MHz/V at its low end, 200 MHz/V at the 1.0 V midpoint
    low_end = 0.7 - (1.1 * 46e6 - 30e6) / 120e6
    low_gain = 100e6 + 20e6 * (low_end - 0.435) / 0.165
    assert kvco_ratio(VCTRL, freq, 0.9, 46e6) == pytest.approx(200e6 / low_gain, abs=0, rel=1e-6)
    assert kvco_ratio(VCTRL, freq, 0.9, 46e6, reach=3.0) == pytest.approx(2.0, abs=0, rel=1e-6)
    mirrored = 4.0e9 + np.concatenate([[0.0], np.cumsum(slopes[::-1] * np.diff(VCTRL))])
    assert kvco_ratio(VCTRL, mirrored, 0.9, 46e6, reach=3.0) == pytest.approx(2.0, abs=0, rel=1e-6)


def test_kvco_ratio_falling_curve_raises():
    with pytest.raises(MeasureError):
        kvco_ratio(VCTRL, LINEAR[::-1], 0.9, 46e6)


def test_saturation_margin_ignores_off_samples():
    vds = np.array([0.9, 0.2, 0.5, 0.05])
    vdsat = np.array([0.1, 0.15, 0.1, 0.1])
    current = np.array([1e-3, 2e-3, 1e-3, 1e-6])
    assert saturation_margin(vds, vdsat, current) == pytest.approx(0.05, abs=0, rel=1e-6)
    # pfet signs give the same margin
    assert saturation_margin(-vds, -vdsat, -current) == pytest.approx(0.05, abs=0, rel=1e-6)


def test_saturation_margin_dead_device_raises():
    with pytest.raises(MeasureError):
        saturation_margin([0.5, 0.5, 0.5], [0.1, 0.1, 0.1], [0.0, 0.0, 0.0])


def test_largest_pair_known():
    drain = np.array([0.2, 1.6, 0.9])
    gate = np.array([0.9, 0.1, 0.5])
    assert largest_pair({"d": drain, "g": gate, "s": np.zeros(3)}) == pytest.approx(1.6, abs=0, rel=1e-6)
    assert largest_pair({"d": gate, "g": drain, "s": np.full(3, 1.8)}) == pytest.approx(1.7, abs=0, rel=1e-6)


def test_largest_pair_garbled_raises():
    with pytest.raises(MeasureError):
        largest_pair({"d": np.zeros(3)})
    with pytest.raises(MeasureError):
        largest_pair({"d": np.zeros(3), "g": np.zeros(4)})
