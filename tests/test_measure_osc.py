import numpy as np
import pytest

from bench.measure import MeasureError
from bench.measure_osc import (band_steps, conduction_share, drift_margin, kvco, kvco_ratio,
                               largest_pair, loaded_q, overlap_pct, pushing, reach_steps, ripple,
                               saturation_margin, settling_error, tuning_range)

# linear band: 4.0 GHz at 0.9 V, 150 MHz/V
VCTRL = np.array([0.37, 0.5, 0.7, 0.9, 1.1, 1.3, 1.43])
LINEAR = 4.0e9 + 150e6 * (VCTRL - 0.9)


def test_band_steps_known_spacing():
    steps = band_steps([4.10e9, 4.05e9, 3.95e9])
    assert steps == pytest.approx([50e6, 75e6, 100e6], rel=1e-9)


def test_band_steps_rising_hold_raises():
    with pytest.raises(MeasureError):
        band_steps([4.0e9, 4.05e9, 3.9e9])


def test_reach_steps_linear():
    below, above = reach_steps(VCTRL, LINEAR, 0.9, 0.37, 1.43, 46e6)
    assert below == pytest.approx(150e6 * 0.53 / 46e6, rel=1e-9)
    assert above == pytest.approx(150e6 * 0.53 / 46e6, rel=1e-9)


def test_reach_steps_catches_half_gain_and_order():
    half = 4.0e9 + 75e6 * (VCTRL - 0.9)
    below, _ = reach_steps(VCTRL, half, 0.9, 0.37, 1.43, 46e6)
    assert below == pytest.approx(0.864, rel=1e-3)
    # levels given out of order give the same answer
    shuffled = np.array([3, 0, 6, 1, 5, 2, 4])
    assert reach_steps(VCTRL[shuffled], LINEAR[shuffled], 0.9, 0.37, 1.43, 46e6)[0] == pytest.approx(1.728, rel=1e-3)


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
    assert result == pytest.approx([20.0, 40.0], rel=1e-9)
    assert np.min(result) == pytest.approx(20.0, rel=1e-9)
    flipped = overlap_pct(np.array([4.06e9, 4.02e9, 3.96e9]), np.array([4.14e9, 4.07e9, 4.04e9]), hold)
    assert flipped == pytest.approx([20.0, 40.0], rel=1e-9)
    assert overlap_pct(low, np.array([4.14e9, 4.08e9, 4.01e9]), hold) == pytest.approx([40.0, 0.0], rel=1e-9, abs=1e-9)


def test_overlap_gap_is_negative():
    hold = np.array([4.10e9, 4.05e9])
    assert overlap_pct([4.08e9, 4.03e9], [4.12e9, 4.07e9], hold) == pytest.approx([-20.0], rel=1e-9)


def test_overlap_mismatched_input_raises():
    with pytest.raises(MeasureError):
        overlap_pct([4.0e9], [4.1e9, 4.2e9], [4.05e9, 4.0e9])
    with pytest.raises(MeasureError):
        overlap_pct([4.0e9, np.nan], [4.1e9, 4.0e9], [4.05e9, 4.0e9])


def test_kvco_known_slope():
    assert kvco(VCTRL, LINEAR, 0.9) == pytest.approx(150e6, rel=1e-9)
    assert kvco(VCTRL, 2 * LINEAR, 0.9) == pytest.approx(300e6, rel=1e-6)


def test_kvco_at_sweep_edge_raises():
    with pytest.raises(MeasureError):
        kvco(VCTRL, LINEAR, 0.37)


def test_kvco_ratio_flat_and_bent_in_both_orders():
    assert kvco_ratio(VCTRL, LINEAR, 0.9, 46e6) == pytest.approx(1.0, rel=1e-9)
    slopes = np.array([100e6, 120e6, 150e6, 200e6, 150e6, 120e6])
    freq = 4.0e9 + np.concatenate([[0.0], np.cumsum(slopes * np.diff(VCTRL))])
    # lock range 0.528 to 1.171 V: 111.3 MHz/V at its low end, 200 MHz/V at the 1.0 V midpoint
    low_end = 0.7 - (1.1 * 46e6 - 30e6) / 120e6
    low_gain = 100e6 + 20e6 * (low_end - 0.435) / 0.165
    assert kvco_ratio(VCTRL, freq, 0.9, 46e6) == pytest.approx(200e6 / low_gain, rel=1e-9)
    assert kvco_ratio(VCTRL, freq, 0.9, 46e6, reach=3.0) == pytest.approx(2.0, rel=1e-9)
    mirrored = 4.0e9 + np.concatenate([[0.0], np.cumsum(slopes[::-1] * np.diff(VCTRL))])
    assert kvco_ratio(VCTRL, mirrored, 0.9, 46e6, reach=3.0) == pytest.approx(2.0, rel=1e-9)


def test_kvco_ratio_falling_curve_raises():
    with pytest.raises(MeasureError):
        kvco_ratio(VCTRL, LINEAR[::-1], 0.9, 46e6)


def test_kvco_ratio_ignores_a_dip_outside_the_lock_range_only():
    # the last segment falls, 0.34 V above the lock range's top at 1.237 V
    dipped = LINEAR.copy()
    dipped[-1] = dipped[-2] - 1e6
    assert kvco_ratio(VCTRL, dipped, 0.9, 46e6) == pytest.approx(1.0, rel=1e-9)
    # a fall inside the lock range is an error
    dipped = LINEAR.copy()
    dipped[4] = dipped[3] - 1e6
    with pytest.raises(MeasureError):
        kvco_ratio(VCTRL, dipped, 0.9, 46e6)


def test_saturation_margin_ignores_off_samples():
    vds = np.array([0.9, 0.2, 0.5, 0.05])
    vdsat = np.array([0.1, 0.15, 0.1, 0.1])
    current = np.array([1e-3, 2e-3, 1e-3, 1e-6])
    assert saturation_margin(vds, vdsat, current) == pytest.approx(0.05, rel=1e-9)
    # pfet signs give the same margin
    assert saturation_margin(-vds, -vdsat, -current) == pytest.approx(0.05, rel=1e-9)


def test_saturation_margin_dead_device_raises():
    with pytest.raises(MeasureError):
        saturation_margin([0.5, 0.5, 0.5], [0.1, 0.1, 0.1], [0.0, 0.0, 0.0])


def test_largest_pair_known():
    drain = np.array([0.2, 1.6, 0.9])
    gate = np.array([0.9, 0.1, 0.5])
    assert largest_pair({"d": drain, "g": gate, "s": np.zeros(3)}) == pytest.approx(1.6, rel=1e-9)
    assert largest_pair({"d": gate, "g": drain, "s": np.full(3, 1.8)}) == pytest.approx(1.7, rel=1e-9)


def test_largest_pair_garbled_raises():
    with pytest.raises(MeasureError):
        largest_pair({"d": np.zeros(3)})
    with pytest.raises(MeasureError):
        largest_pair({"d": np.zeros(3), "g": np.zeros(4)})


def test_reach_steps_asymmetric_keeps_below_and_above_apart():
    # 200 MHz/V below the hold point and 100 MHz/V above it
    freq = 4.0e9 + np.where(VCTRL < 0.9, 200e6, 100e6) * (VCTRL - 0.9)
    below, above = reach_steps(VCTRL, freq, 0.9, 0.37, 1.43, 46e6)
    assert below == pytest.approx(200e6 * 0.53 / 46e6, rel=1e-9)
    assert above == pytest.approx(100e6 * 0.53 / 46e6, rel=1e-9)
    assert below > 1.9 * above


def test_tuning_range_takes_extremes_whatever_the_band_order():
    low = [4.20e9, 4.15e9, 3.70e9, 3.80e9]
    high = [4.40e9, 4.30e9, 3.95e9, 4.00e9]
    assert tuning_range(low, high) == pytest.approx((3.70e9, 4.40e9), rel=1e-12)
    assert tuning_range(low[::-1], high[::-1]) == pytest.approx((3.70e9, 4.40e9), rel=1e-12)


def test_tuning_range_garbled_raises():
    with pytest.raises(MeasureError):
        tuning_range([4.0e9], [4.1e9, 4.2e9])
    with pytest.raises(MeasureError):
        tuning_range([4.0e9, np.nan], [4.1e9, 4.2e9])
    with pytest.raises(MeasureError):
        tuning_range([4.2e9], [4.1e9])


def test_conduction_share_of_half_and_narrow_pulses():
    time = np.linspace(0.0, 10.0, 100001)
    half = np.maximum(0.0, np.sin(2 * np.pi * time))
    assert conduction_share(time, half) == pytest.approx((np.pi - 2 * np.arcsin(0.1)) / (2 * np.pi), rel=1e-3)
    narrow = np.maximum(0.0, np.cos(2 * np.pi * time) - 0.5)
    assert conduction_share(time, narrow) == pytest.approx(2 * np.arccos(0.55) / (2 * np.pi), rel=1e-3)
    # a pfet's negative drain current gives the same share
    assert conduction_share(time, -narrow) == pytest.approx(2 * np.arccos(0.55) / (2 * np.pi), rel=1e-3)


def test_conduction_share_uneven_steps_weigh_by_time():
    time = np.concatenate([np.linspace(0.0, 0.5, 11), np.linspace(0.51, 1.0, 1001)])
    current = np.where(time < 0.5, 1.0, 0.0)
    # ten samples on, weighed as 0.475 of the time, against 1% of the samples
    assert conduction_share(time, current) == pytest.approx(0.475, rel=1e-9)


def test_conduction_share_garbled_raises():
    with pytest.raises(MeasureError):
        conduction_share([0.0, 1.0, 2.0], [0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        conduction_share([0.0, 1.0], [1.0, 0.0])
    with pytest.raises(MeasureError):
        conduction_share([0.0, 2.0, 1.0], [1.0, 0.0, 1.0])


def test_settling_error_sees_a_chirp_and_its_sign():
    time = np.linspace(0.0, 4e-9, 40001)
    steady = np.sin(2 * np.pi * 4.0e9 * time + 0.2)
    assert abs(settling_error(time, steady, 0.0, 4e-9)) < 1e3
    # frequency rising at 1 MHz/ns: the halves' centres are 2 ns apart
    chirp = np.sin(2 * np.pi * (4.0e9 * time + 0.5 * 1e15 * time ** 2) + 0.2)
    assert settling_error(time, chirp, 0.0, 4e-9) == pytest.approx(2e6, rel=0.1)
    assert settling_error(time[::-1][::-1], -chirp, 0.0, 4e-9) == pytest.approx(2e6, rel=0.1)


def test_settling_error_empty_window_raises():
    time = np.linspace(0.0, 4e-9, 4001)
    with pytest.raises(MeasureError):
        settling_error(time, np.sin(2 * np.pi * 4e9 * time), 3e-9, 3.2e-9)
    with pytest.raises(MeasureError):
        settling_error(time, np.sin(2 * np.pi * 4e9 * time), 2e-9, 1e-9)


def parallel_rlc(freq, resistance, inductance, capacitance):
    admittance = 1 / resistance + 1j * 2 * np.pi * freq * capacitance + 1 / (1j * 2 * np.pi * freq * inductance)
    return np.abs(1 / admittance)


def test_loaded_q_of_a_known_resonator():
    freq = np.linspace(3.0e9, 5.0e9, 2001)
    centre = 1 / (2 * np.pi * np.sqrt(2e-9 * 0.79e-12))
    q_known = 500 / (2 * np.pi * centre * 2e-9)
    f0, q = loaded_q(freq, parallel_rlc(freq, 500, 2e-9, 0.79e-12))
    assert f0 == pytest.approx(centre, rel=1e-3)
    assert q == pytest.approx(q_known, rel=0.01)
    _, half = loaded_q(freq, parallel_rlc(freq, 250, 2e-9, 0.79e-12))
    assert half == pytest.approx(q_known / 2, rel=0.01)


def test_loaded_q_peak_at_sweep_edge_raises():
    freq = np.linspace(4.2e9, 5.0e9, 801)
    with pytest.raises(MeasureError):
        loaded_q(freq, parallel_rlc(freq, 500, 2e-9, 0.79e-12))
    with pytest.raises(MeasureError):
        loaded_q(freq[:3], parallel_rlc(freq[:3], 500, 2e-9, 0.79e-12))


def test_drift_margin_takes_reach_in_the_direction_of_the_drift():
    below, above = [1.6, 1.3], [1.2, 1.5]
    # a rise uses the reach below, a fall the reach above
    assert drift_margin(below, above, [0.2, -0.1]) == pytest.approx(min(1.6 - 1.2, 1.5 - 1.1), rel=1e-9)
    # swapping below and above changes the answer
    assert drift_margin(above, below, [0.2, -0.1]) == pytest.approx(min(1.2 - 1.2, 1.3 - 1.1), rel=1e-9, abs=1e-12)
    assert drift_margin(below, above, [-0.2, 0.1]) == pytest.approx(min(1.2 - 1.2, 1.3 - 1.1), rel=1e-9, abs=1e-12)


def test_drift_margin_garbled_raises():
    with pytest.raises(MeasureError):
        drift_margin([1.5], [1.5, 1.4], [0.1])
    with pytest.raises(MeasureError):
        drift_margin([1.5], [np.nan], [0.1])


def test_pushing_signed_worst_in_both_orders():
    low = np.array([4.00e9, 3.90e9])
    high = np.array([4.001e9, 3.897e9])
    assert pushing(low, high, 1.75, 1.85) == pytest.approx(-30e6, rel=1e-6)
    assert pushing(low[::-1], high[::-1], 1.75, 1.85) == pytest.approx(-30e6, rel=1e-6)
    with pytest.raises(MeasureError):
        pushing(low, high, 1.85, 1.75)


def test_ripple_ignores_a_slow_trend():
    time = np.linspace(0.0, 2e-9, 20001)
    wave = 0.9 + 1e6 * time + 0.05 * np.cos(2 * np.pi * 8e9 * time)
    assert ripple(time, wave, 0.0, 2e-9) == pytest.approx(0.1, rel=0.005)
    with pytest.raises(MeasureError):
        ripple(time, wave, 3e-9, 4e-9)
