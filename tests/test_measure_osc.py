import numpy as np
import pytest

from measure import MeasureError
from measure.osc import (band_points, band_steps, bias_offsets, conduction_share, cycle_edges, cycle_mean,
                         follow_offsets, kvco, kvco_ratio, largest_pair, oscillation, overlap_pct, pushing, reach_steps,
                         resonance, saturation_margin, single_trip, startup_gain, tank_q, tuning_range,
                         worst_device, worst_offset)

# linear band: 4.0 GHz at 0.9 V, 150 MHz/V
VCTRL = np.array([0.37, 0.5, 0.7, 0.9, 1.1, 1.3, 1.43])
LINEAR = 4.0e9 + 150e6 * (VCTRL - 0.9)

# bent band: 100 MHz/V below the hold point, 200 MHz/V above it
BENT = 4.0e9 + np.where(VCTRL < 0.9, 100e6, 200e6) * (VCTRL - 0.9)

# 4 GHz sine of 0.6 V peak, 200 samples a cycle
TIME = np.arange(0, 3e-9, 1.25e-12)
SINE = 0.6 * np.sin(2 * np.pi * 4e9 * TIME)


def test_single_trip_known_and_repeated():
    sweep = np.linspace(0, 1.8, 901)
    falling = np.where(sweep < 0.35, 1.8, 0.0)
    assert single_trip(sweep, falling, 0.9, "fall") == pytest.approx(0.349, rel=1e-2, abs=0)
    with pytest.raises(MeasureError):
        single_trip(sweep, falling, 0.9, "rise")
    twice = np.where((sweep < 0.35) | ((sweep > 0.6) & (sweep < 1.0)), 1.8, 0.0)
    with pytest.raises(MeasureError):
        single_trip(sweep, twice, 0.9, "fall")


def test_oscillation_known_frequency_and_peak():
    f, peak = oscillation(TIME, SINE, 0.1e-9, 2.9e-9, 0.2)
    assert f == pytest.approx(4e9, rel=1e-4, abs=0)
    assert peak == pytest.approx(0.6, rel=1e-3, abs=0)
    f, _ = oscillation(TIME, 0.6 * np.sin(2 * np.pi * 2e9 * TIME), 0.1e-9, 2.9e-9, 0.2)
    assert f == pytest.approx(2e9, rel=1e-4, abs=0)


def test_oscillation_dead_or_garbled_raises():
    with pytest.raises(MeasureError):
        oscillation(TIME, 0.1 * SINE, 0.1e-9, 2.9e-9, 0.2)
    garbled = SINE.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        oscillation(TIME, garbled, 0.1e-9, 2.9e-9, 0.2)
    with pytest.raises(MeasureError):
        oscillation(TIME, SINE[:-1], 0.1e-9, 2.9e-9, 0.2)


def test_cycle_mean_over_whole_cycles():
    edges = cycle_edges(TIME, SINE, 0.1e-9, 2.9e-9)
    assert edges.size == 11
    assert cycle_mean(TIME, 0.3 + SINE, edges) == pytest.approx(0.3, rel=1e-4, abs=0)
    # a rising ramp gives its value at the middle of the cycles
    assert cycle_mean(TIME, TIME * 1e9, edges) == pytest.approx(0.5 * (edges[0] + edges[-1]) * 1e9, rel=1e-6, abs=0)


def test_cycle_mean_bad_edges_raise():
    with pytest.raises(MeasureError):
        cycle_mean(TIME, SINE, [1e-9])
    with pytest.raises(MeasureError):
        cycle_mean(TIME, SINE, [2e-9, 1e-9])
    with pytest.raises(MeasureError):
        cycle_mean(TIME, SINE, [1e-9, 4e-9])
    with pytest.raises(MeasureError):
        cycle_edges(TIME, 0.01 * np.ones_like(TIME), 0.1e-9, 2.9e-9)


def test_band_points_bent_curve():
    hold, low, high = band_points(VCTRL, BENT, 0.9, 0.37, 1.43)
    assert hold == pytest.approx(4.0e9, rel=1e-9, abs=0)
    assert hold - low == pytest.approx(53e6, rel=1e-6, abs=0)
    assert high - hold == pytest.approx(106e6, rel=1e-6, abs=0)


def test_tuning_range_picks_extremes_in_both_orders():
    low = np.array([4.25e9, 4.20e9, 4.15e9])
    high = np.array([4.45e9, 4.40e9, 4.35e9])
    assert tuning_range(low, high) == pytest.approx((4.15e9, 4.45e9), rel=1e-9, abs=0)
    assert tuning_range(low[::-1], high[::-1]) == pytest.approx((4.15e9, 4.45e9), rel=1e-9, abs=0)
    # a middle band that reaches furthest wins either way
    assert tuning_range([4.25e9, 4.10e9, 4.15e9], [4.45e9, 4.50e9, 4.35e9]) == pytest.approx(
        (4.10e9, 4.50e9), rel=1e-9, abs=0)


def test_tuning_range_bad_input_raises():
    with pytest.raises(MeasureError):
        tuning_range([4.2e9, 4.1e9], [4.1e9, 4.2e9])
    with pytest.raises(MeasureError):
        tuning_range([4.2e9], [4.3e9, 4.4e9])
    with pytest.raises(MeasureError):
        tuning_range([4.2e9, np.nan], [4.3e9, 4.4e9])


def test_band_steps_known_spacing():
    steps = band_steps([4.10e9, 4.05e9, 3.95e9])
    assert steps == pytest.approx([50e6, 75e6, 100e6], abs=0, rel=1e-6)


def test_band_steps_rising_hold_raises():
    with pytest.raises(MeasureError):
        band_steps([4.0e9, 4.05e9, 3.9e9])


def test_reach_steps_unequal_sides_in_both_orders():
    below, above = reach_steps(VCTRL, BENT, 0.9, 0.37, 1.43, 46e6)
    assert below == pytest.approx(100e6 * 0.53 / 46e6, abs=0, rel=1e-6)
    assert above == pytest.approx(200e6 * 0.53 / 46e6, abs=0, rel=1e-6)
    # the mirrored curve swaps the two sides
    mirrored = 4.0e9 + np.where(VCTRL < 0.9, 200e6, 100e6) * (VCTRL - 0.9)
    below, above = reach_steps(VCTRL, mirrored, 0.9, 0.37, 1.43, 46e6)
    assert below == pytest.approx(200e6 * 0.53 / 46e6, abs=0, rel=1e-6)
    assert above == pytest.approx(100e6 * 0.53 / 46e6, abs=0, rel=1e-6)


def test_reach_steps_catches_half_gain_and_order():
    half = 4.0e9 + 75e6 * (VCTRL - 0.9)
    below, _ = reach_steps(VCTRL, half, 0.9, 0.37, 1.43, 46e6)
    assert below == pytest.approx(0.864, rel=1e-3, abs=0)
    # levels given out of order give the same answer
    shuffled = np.array([3, 0, 6, 1, 5, 2, 4])
    below, above = reach_steps(VCTRL[shuffled], BENT[shuffled], 0.9, 0.37, 1.43, 46e6)
    assert below == pytest.approx(1.152, rel=1e-3, abs=0)
    assert above == pytest.approx(2.304, rel=1e-3, abs=0)


def test_reach_steps_falling_curve_is_negative():
    below, above = reach_steps(VCTRL, LINEAR[::-1], 0.9, 0.37, 1.43, 46e6)
    assert below < 0 and above < 0


def test_reach_steps_window_outside_sweep_raises():
    with pytest.raises(MeasureError):
        reach_steps(VCTRL, LINEAR, 0.9, 0.30, 1.43, 46e6)
    with pytest.raises(MeasureError):
        reach_steps(VCTRL, LINEAR, 0.9, 0.37, 1.43, 0.0)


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


def curve(slopes, levels=VCTRL):
    return 4.0e9 + np.concatenate([[0.0], np.cumsum(np.asarray(slopes) * np.diff(levels))])


def test_kvco_ratio_known_answer():
    ratio, greatest, least = kvco_ratio(VCTRL, LINEAR, 0.35, 1.45, beyond=0.02)
    assert ratio == pytest.approx(1.0, rel=1e-9, abs=0)
    assert greatest[2] == pytest.approx(150e6, rel=1e-9, abs=0)

    ratio, greatest, least = kvco_ratio(VCTRL, BENT, 0.35, 1.45, beyond=0.02)
    assert ratio == pytest.approx(2.0, rel=1e-9, abs=0)
    assert greatest[2] == pytest.approx(200e6, rel=1e-9, abs=0)
    assert greatest[0] >= 0.9
    assert least[2] == pytest.approx(100e6, rel=1e-9, abs=0)
    assert least[1] <= 0.9


def test_kvco_ratio_least_at_either_window_end():
    slopes = [40e6, 200e6, 275e6, 250e6, 160e6, 60e6]
    ratio, greatest, least = kvco_ratio(VCTRL, curve(slopes), 0.35, 1.45, beyond=0.02)
    assert ratio == pytest.approx(275 / 40, rel=1e-9, abs=0)
    assert greatest == pytest.approx((0.7, 0.9, 275e6), rel=1e-9, abs=0)
    assert least == pytest.approx((0.37, 0.5, 40e6), rel=1e-9, abs=0)

    mirrored = [60e6, 160e6, 250e6, 275e6, 200e6, 40e6]
    ratio, greatest, least = kvco_ratio(VCTRL, curve(mirrored), 0.35, 1.45, beyond=0.02)
    assert ratio == pytest.approx(275 / 40, rel=1e-9, abs=0)
    assert greatest == pytest.approx((0.9, 1.1, 275e6), rel=1e-9, abs=0)
    assert least == pytest.approx((1.3, 1.43, 40e6), rel=1e-9, abs=0)


def test_kvco_ratio_takes_only_the_window():
    slopes = [40e6, 200e6, 275e6, 250e6, 160e6, 60e6]
    # a window from 0.5 to 1.3 V leaves both end segments out
    ratio, greatest, least = kvco_ratio(VCTRL, curve(slopes), 0.5, 1.3)
    assert ratio == pytest.approx(275 / 160, rel=1e-9, abs=0)
    assert least == pytest.approx((1.1, 1.3, 160e6), rel=1e-9, abs=0)


def test_kvco_ratio_garbled_input_raises():
    with pytest.raises(MeasureError):
        kvco_ratio(VCTRL, LINEAR[::-1], 0.37, 1.43)
    with pytest.raises(MeasureError):
        kvco_ratio(VCTRL, np.where(VCTRL == 0.9, np.nan, LINEAR), 0.37, 1.43)
    with pytest.raises(MeasureError):
        kvco_ratio(VCTRL[:-1], LINEAR, 0.37, 1.3)
    with pytest.raises(MeasureError):
        kvco_ratio(np.array([0.37, 0.5, 0.5, 0.9]), LINEAR[:4], 0.37, 0.9)
    # window past the levels by more than the allowance, reversed or not finite
    with pytest.raises(MeasureError):
        kvco_ratio(VCTRL, LINEAR, 0.35, 1.45)
    with pytest.raises(MeasureError):
        kvco_ratio(VCTRL, LINEAR, 0.30, 1.45, beyond=0.02)
    with pytest.raises(MeasureError):
        kvco_ratio(VCTRL, LINEAR, 1.43, 0.37)
    with pytest.raises(MeasureError):
        kvco_ratio(VCTRL, LINEAR, np.nan, 1.43)
    with pytest.raises(MeasureError):
        kvco_ratio(VCTRL, LINEAR, 0.37, 1.43, beyond=-0.01)


def test_bias_offsets_and_worst_in_both_orders():
    settled = {"vr": 1.47, "vmid": 0.9}
    offsets = bias_offsets({"vr": 1.45, "vmid": 0.905}, settled)
    assert offsets["vr"] == pytest.approx(-0.02, rel=1e-6, abs=0)
    assert offsets["vmid"] == pytest.approx(0.005, rel=1e-6, abs=0)
    node, offset, share = worst_offset(offsets, {"vr": 0.003, "vmid": 0.01})
    assert node == "vr" and offset == pytest.approx(-0.02, rel=1e-6, abs=0)
    assert share == pytest.approx(20 / 3, rel=1e-6, abs=0)
    node, offset, share = worst_offset({"vr": 0.001, "vmid": -0.03}, {"vr": 0.003, "vmid": 0.01})
    assert node == "vmid" and share == pytest.approx(3.0, rel=1e-6, abs=0)
    # inside every tolerance the share stays below one
    assert worst_offset({"vr": 0.002, "vmid": 0.001}, {"vr": 0.003, "vmid": 0.01})[2] < 1


def test_bias_offsets_missing_or_garbled_raise():
    with pytest.raises(MeasureError):
        bias_offsets({"vr": 1.45}, {"vr": 1.47, "vmid": 0.9})
    with pytest.raises(MeasureError):
        bias_offsets({"vr": np.nan}, {"vr": 1.47})
    with pytest.raises(MeasureError):
        worst_offset({"vr": 0.01}, {"vmid": 0.01})
    with pytest.raises(MeasureError):
        worst_offset({"vr": 0.01}, {"vr": 0.0})


def test_follow_offsets_against_the_followed_node():
    means = {"gv1": 1.50, "gv2": 1.46, "vr": 1.47}
    offsets = follow_offsets(means, {"gv1": "vr", "gv2": "vr"})
    assert offsets["gv1"] == pytest.approx(0.03, rel=1e-6, abs=0)
    assert offsets["gv2"] == pytest.approx(-0.01, rel=1e-6, abs=0)
    # a node that lags by the same amount reads the same whatever the level
    assert follow_offsets({"gv1": 0.92, "vr": 0.9}, {"gv1": "vr"})["gv1"] == pytest.approx(0.02, rel=1e-6, abs=0)


def test_follow_offsets_missing_or_garbled_raise():
    with pytest.raises(MeasureError):
        follow_offsets({"gv1": 1.5}, {"gv1": "vr"})
    with pytest.raises(MeasureError):
        follow_offsets({"vr": 1.47}, {"gv1": "vr"})
    with pytest.raises(MeasureError):
        follow_offsets({"gv1": np.nan, "vr": 1.47}, {"gv1": "vr"})
    with pytest.raises(MeasureError):
        follow_offsets({"gv1": 1.5, "vr": 1.47}, {})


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


def test_conduction_share_half_wave_and_pulse():
    edges = cycle_edges(TIME, SINE, 0.1e-9, 2.9e-9)
    half_wave = 1e-3 * np.clip(np.sin(2 * np.pi * 4e9 * TIME), 0, None)
    expected = (np.pi - 2 * np.arcsin(0.1)) / (2 * np.pi)
    assert conduction_share(TIME, half_wave, edges) == pytest.approx(expected, rel=2e-3, abs=0)
    # a pfet's negative current and a narrow class-C pulse
    assert conduction_share(TIME, -half_wave, edges) == pytest.approx(expected, rel=2e-3, abs=0)
    pulse = 1e-3 * np.clip(np.sin(2 * np.pi * 4e9 * TIME) - 0.7, 0, None)
    narrow = (np.pi - 2 * np.arcsin(0.73)) / (2 * np.pi)
    assert conduction_share(TIME, pulse, edges) == pytest.approx(narrow, rel=5e-3, abs=0)


def test_conduction_share_dead_or_garbled_raises():
    edges = cycle_edges(TIME, SINE, 0.1e-9, 2.9e-9)
    with pytest.raises(MeasureError):
        conduction_share(TIME, np.zeros_like(TIME), edges)
    with pytest.raises(MeasureError):
        conduction_share(TIME, SINE[:-1], edges)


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


def test_worst_device_in_both_orders():
    low = {"d": np.array([0.0, 1.2]), "g": np.array([0.9, 0.0])}
    high = {"d": np.array([0.0, 1.9]), "g": np.array([0.9, 0.0])}
    assert worst_device({"a": low, "b": high}) == ("b", pytest.approx(1.9, rel=1e-6, abs=0))
    assert worst_device({"a": high, "b": low}) == ("a", pytest.approx(1.9, rel=1e-6, abs=0))
    with pytest.raises(MeasureError):
        worst_device({})


def parallel_tank(freq, resistance, inductance=2e-9, capacitance=0.79e-12):
    omega = 2 * np.pi * freq
    return 1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance))


FREQ = np.linspace(2.5e9, 5.5e9, 601)


def test_resonance_and_q_of_a_known_tank():
    f_res, conductance, slope = resonance(FREQ, parallel_tank(FREQ, 400.0))
    expected = 1 / (2 * np.pi * np.sqrt(2e-9 * 0.79e-12))
    assert f_res == pytest.approx(expected, rel=1e-4, abs=0)
    assert conductance == pytest.approx(1 / 400.0, rel=1e-6, abs=0)
    assert slope == pytest.approx(2 * 0.79e-12, rel=1e-3, abs=0)
    q = 400.0 * 2 * np.pi * expected * 0.79e-12
    assert tank_q(FREQ, parallel_tank(FREQ, 400.0)) == pytest.approx(q, rel=1e-3, abs=0)
    assert tank_q(FREQ, parallel_tank(FREQ, 200.0)) == pytest.approx(q / 2, rel=1e-3, abs=0)


def test_tank_q_without_resonance_or_loss_raises():
    with pytest.raises(MeasureError):
        tank_q(FREQ, parallel_tank(FREQ, 400.0, inductance=20e-9))
    with pytest.raises(MeasureError):
        tank_q(FREQ, parallel_tank(FREQ, -400.0))
    garbled = parallel_tank(FREQ, 400.0)
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        resonance(FREQ, garbled)


def test_startup_gain_known_and_sign():
    loss = parallel_tank(FREQ, 400.0)
    assert startup_gain(FREQ, loss, np.full(FREQ.shape, -5e-3 + 0j)) == pytest.approx(2.0, rel=1e-6, abs=0)
    assert startup_gain(FREQ, loss, np.full(FREQ.shape, -1.25e-3 + 0j)) == pytest.approx(0.5, rel=1e-6, abs=0)
    # a core that adds loss gives a negative gain
    assert startup_gain(FREQ, loss, np.full(FREQ.shape, 1e-3 + 0j)) < 0
    with pytest.raises(MeasureError):
        startup_gain(FREQ, loss, np.full(FREQ.size - 1, -5e-3 + 0j))


def test_pushing_known_slope_and_sign():
    assert pushing([1.77, 1.83], [4.001e9, 3.998e9]) == pytest.approx(-50e6, rel=1e-6, abs=0)
    assert pushing([1.83, 1.77], [4.001e9, 3.998e9]) == pytest.approx(50e6, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        pushing([1.8, 1.8], [4.0e9, 4.1e9])
    with pytest.raises(MeasureError):
        pushing([1.77], [4.0e9])
