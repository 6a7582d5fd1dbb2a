import numpy as np
import pytest

from bench.measure import MeasureError, worst
from bench.measure_pump import (bank_lock_points, capacitance, charge_per_period, gain, largest_departure,
                                largest_step_pct, lock_offset, mismatch_pct, monotone_lock, overlap,
                                ripple_amplitude, spur_dbc, trip_point, value_at)

FREF = 125e6
PERIOD = 1 / FREF
VDD = 1.8


def ripple(amplitude, drift=0.0, harmonic=0.0, cycles=20):
    time = np.linspace(0, cycles / FREF, cycles * 400 + 1)
    value = (0.9 + drift * time * FREF + amplitude * np.sin(2 * np.pi * FREF * time + 0.4)
             + harmonic * np.cos(4 * np.pi * FREF * time))
    return time, value


def test_ripple_amplitude_known_sine():
    time, value = ripple(1e-3)
    assert ripple_amplitude(time, value, FREF, 2 / FREF, 18 / FREF) == pytest.approx(1e-3, rel=1e-3, abs=0)


def test_ripple_amplitude_ignores_drift_and_harmonic():
    time, value = ripple(0.5e-3, drift=2e-3, harmonic=2e-3)
    assert ripple_amplitude(time, value, FREF, 2 / FREF, 18 / FREF) == pytest.approx(0.5e-3, rel=1e-2, abs=0)


def test_ripple_amplitude_is_peak_not_peak_to_peak():
    time, value = ripple(2e-3)
    assert ripple_amplitude(time, value, FREF, 0, 20 / FREF) == pytest.approx(2e-3, rel=1e-3, abs=0)


def test_ripple_amplitude_rejects_bad_input():
    time, value = ripple(1e-3)
    with pytest.raises(MeasureError):
        ripple_amplitude(time, value, FREF, 2 / FREF, 4 / FREF)
    with pytest.raises(MeasureError):
        ripple_amplitude(time, value[:-1], FREF, 2 / FREF, 18 / FREF)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        ripple_amplitude(time, garbled, FREF, 2 / FREF, 18 / FREF)
    with pytest.raises(MeasureError):
        ripple_amplitude(time, value, FREF, 2 / FREF, 30 / FREF)


def test_spur_dbc_known_value():
    # 1 mV at 125 MHz on 250 MHz/V gives a deviation index of 1e-3, -60 dBc
    assert spur_dbc(250e6, 1e-3, FREF) == pytest.approx(-60.0, rel=1e-9, abs=0)
    assert spur_dbc(-250e6, 2e-3, FREF) == pytest.approx(-60.0 + 20 * np.log10(2), rel=1e-9, abs=0)


def test_spur_dbc_rejects_bad_input():
    for args in ((0, 1e-3, FREF), (250e6, 0, FREF), (250e6, 1e-3, 0), (np.nan, 1e-3, FREF)):
        with pytest.raises(MeasureError):
            spur_dbc(*args)


def test_gain_sign_and_size():
    assert gain(4.00e9, 4.026e9, 0.8, 1.0) == pytest.approx(130e6, rel=1e-9, abs=0)
    assert gain(4.026e9, 4.00e9, 0.8, 1.0) == pytest.approx(-130e6, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        gain(4e9, 4.1e9, 0.9, 0.9)
    with pytest.raises(MeasureError):
        gain(np.nan, 4.1e9, 0.8, 1.0)


def test_trip_point_edges():
    sweep = np.linspace(0, 1.8, 181)
    rising = np.where(sweep > 1.45, 1.8, 0.0)
    falling = np.where(sweep < 0.35, 1.8, 0.0)
    assert trip_point(sweep, rising, 0.9, "rise") == pytest.approx(1.455, rel=4e-3, abs=0)
    assert trip_point(sweep, falling, 0.9, "fall") == pytest.approx(0.345, rel=2e-2, abs=0)
    with pytest.raises(MeasureError):
        trip_point(sweep, rising, 0.9, "fall")
    with pytest.raises(MeasureError):
        trip_point(sweep, np.zeros_like(sweep), 0.9, "rise")
    glitch = rising.copy()
    glitch[20] = 1.8
    with pytest.raises(MeasureError):
        trip_point(sweep, glitch, 0.9, "rise")


def test_largest_step_in_both_orders():
    # steps of 21.5, 28.5 and 18 uA, the largest not in the middle of the list
    currents = np.array([400.0, 428.5, 450.0, 468.0])
    assert largest_step_pct(currents, 430.0) == pytest.approx(28.5 / 430 * 100, rel=1e-9, abs=0)
    assert largest_step_pct(currents[::-1], 430.0) == pytest.approx(28.5 / 430 * 100, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        largest_step_pct([430.0], 430.0)
    with pytest.raises(MeasureError):
        largest_step_pct(currents, 0.0)
    with pytest.raises(MeasureError):
        largest_step_pct([400.0, np.nan], 430.0)


def test_mismatch_is_down_minus_up():
    assert mismatch_pct(420.0, 440.0)[0] == pytest.approx(20 / 430 * 100, rel=1e-9, abs=0)
    assert mismatch_pct(440.0, 420.0)[0] == pytest.approx(-20 / 430 * 100, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        mismatch_pct([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        mismatch_pct(0.0, 1.0)
    with pytest.raises(MeasureError):
        mismatch_pct([], [])


def test_worst_mismatch_over_points_in_both_orders():
    # down 2% above up at one edge and 3% below at the other
    values = mismatch_pct([400.0, 430.0, 442.0], [408.0, 430.0, 429.0])
    assert worst(values) == pytest.approx((429 - 442) / 435.5 * 100, rel=1e-9, abs=0)
    assert worst(values[::-1]) == pytest.approx((429 - 442) / 435.5 * 100, rel=1e-9, abs=0)


def test_capacitance_known_value():
    frequency = np.array([1e5, 1e6])
    values = capacitance(frequency, 2 * np.pi * frequency * 0.3e-12)
    assert values == pytest.approx([0.3e-12, 0.3e-12], rel=1e-9, abs=0)
    assert capacitance([1e6], [2 * np.pi * 1e6 * 0.6e-12])[0] != pytest.approx(0.3e-12, rel=1e-3, abs=0)
    with pytest.raises(MeasureError):
        capacitance([0.0], [1e-6])
    with pytest.raises(MeasureError):
        capacitance([1e6], [np.inf])


def gates(overlap_s, up_lead_s=0.0, cycles=4, edge=20e-12):
    """Switch gates of a PFD in lock: the up gate (active low) and the down gate (active high)."""
    time = np.linspace(0, cycles * PERIOD, cycles * 40000 + 1)
    phase = np.mod(time, PERIOD)
    start = 1e-9

    def pulse(begin, width):
        rise = np.clip((phase - begin) / edge + 0.5, 0, 1)
        fall = np.clip((phase - begin - width) / edge + 0.5, 0, 1)
        return VDD * (rise - fall)

    up = VDD - pulse(start - up_lead_s, overlap_s + up_lead_s)
    down = pulse(start, overlap_s)
    return time, up, down


def test_overlap_known_width():
    time, up, down = gates(150e-12)
    assert overlap(time, up, down, VDD / 2, PERIOD, 4 * PERIOD, 3) == pytest.approx(150e-12, rel=1e-3, abs=0)


def test_overlap_counts_only_both_on():
    # the up pulse starts 60 ps before the down pulse; only the down pulse's width overlaps
    time, up, down = gates(150e-12, up_lead_s=60e-12)
    assert overlap(time, up, down, VDD / 2, PERIOD, 4 * PERIOD, 3) == pytest.approx(150e-12, rel=1e-3, abs=0)
    assert overlap(time, down, up, VDD / 2, PERIOD, 4 * PERIOD, 3) != pytest.approx(150e-12, rel=0.1, abs=0)


def test_overlap_needs_pulses():
    time, up, down = gates(150e-12)
    with pytest.raises(MeasureError):
        overlap(time, np.full_like(up, VDD), down, VDD / 2, PERIOD, 4 * PERIOD, 3)
    with pytest.raises(MeasureError):
        overlap(time, up, down, VDD / 2, PERIOD, 5 * PERIOD, 3)
    with pytest.raises(MeasureError):
        overlap(time[:-1], up, down, VDD / 2, PERIOD, 4 * PERIOD, 3)


def test_charge_per_period_known_pulses():
    time = np.linspace(0, 3 * PERIOD, 30001)
    phase = np.mod(time, PERIOD)
    # 430 uA for 100 ps up, then 400 uA for 60 ps down: 43 - 24 = 19 fC a period
    current = np.where(phase < 100e-12, 430e-6, 0.0) - np.where((phase >= 200e-12) & (phase < 260e-12), 400e-6, 0.0)
    assert charge_per_period(time, current, PERIOD, 3 * PERIOD, 2) == pytest.approx(19e-15, rel=2e-2, abs=0)
    with pytest.raises(MeasureError):
        charge_per_period(time, current, PERIOD, 4 * PERIOD, 3)
    with pytest.raises(MeasureError):
        charge_per_period(time, current[:-1], PERIOD, 3 * PERIOD, 2)


def test_lock_offset_line_in_both_orders():
    # 19 fC at zero lead, 0.43 mA of gain: zero at -44.2 ps
    charges = [19e-15, 19e-15 + 430e-6 * 25e-12]
    assert lock_offset([0.0, 25e-12], charges) == pytest.approx(-19e-15 / 430e-6, rel=1e-9, abs=0)
    assert lock_offset([25e-12, 0.0], charges[::-1]) == pytest.approx(-19e-15 / 430e-6, rel=1e-9, abs=0)


def test_lock_offset_rejects_wrong_sign_and_flat():
    with pytest.raises(MeasureError):
        lock_offset([0.0, 25e-12], [10e-15, 5e-15])
    with pytest.raises(MeasureError):
        lock_offset([0.0, 25e-12], [10e-15, 10e-15])
    with pytest.raises(MeasureError):
        lock_offset([0.0, 0.0], [10e-15, 12e-15])
    with pytest.raises(MeasureError):
        lock_offset([0.0], [10e-15])


def test_worst_offset_over_points_in_both_orders():
    offsets = [4e-12, -7e-12, 6e-12]
    assert abs(worst(offsets)) == pytest.approx(7e-12, rel=1e-9, abs=0)
    assert abs(worst(offsets[::-1])) == pytest.approx(7e-12, rel=1e-9, abs=0)


def test_hold_error_from_both_starts():
    time = np.linspace(0, 1.2e-6, 1201)
    tau = 0.3e-6
    from_low = 0.9 - 0.9 * np.exp(-time / tau)
    from_high = 0.9 + 0.9 * np.exp(-time / (1.2 * tau))
    wait = 1.05e-6
    low = value_at(time, from_low, wait) - 0.9
    high = value_at(time, from_high, wait) - 0.9
    assert low == pytest.approx(-0.9 * np.exp(-wait / tau), rel=1e-3, abs=0)
    assert worst([low, high]) == pytest.approx(0.9 * np.exp(-wait / (1.2 * tau)), rel=1e-3, abs=0)
    assert worst([high, low]) == pytest.approx(0.9 * np.exp(-wait / (1.2 * tau)), rel=1e-3, abs=0)
    with pytest.raises(MeasureError):
        value_at(time, from_low, 2e-6)
    with pytest.raises(MeasureError):
        value_at(time, from_low[:-1], wait)


def test_largest_departure_keeps_sign():
    time = np.linspace(0, 40e-9, 4001)
    value = 0.9 - 0.08 * np.clip((time - 10e-9) / 4e-9, 0, 1) + 0.03 * (time > 30e-9)
    assert largest_departure(time, value, 1e-9) == pytest.approx(-0.08, rel=1e-6, abs=0)
    assert largest_departure(time, 1.8 - value, 1e-9) == pytest.approx(0.08, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        largest_departure(time, value, 50e-9)
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        largest_departure(time, garbled, 1e-9)


def tank(band, vctrl):
    """Frequency of a 2 nH tank with 0.4 pF fixed, 25 fF a band and a varactor steeper at high vctrl."""
    vctrl = np.asarray(vctrl, dtype=float)
    capacitance_f = 0.6e-12 + 25e-15 * band - 0.05e-12 * vctrl - 0.05e-12 * vctrl ** 2
    return 1 / (2 * np.pi * np.sqrt(2e-9 * capacitance_f))


def exact_lock(band, target):
    total = 1 / ((2 * np.pi * target) ** 2 * 2e-9)
    roots = np.roots([-0.05e-12, -0.05e-12, 0.6e-12 + 25e-15 * band - total])
    vctrl = float(roots[(roots.real > 0) & (np.abs(roots.imag) < 1e-12)].real[0])
    slope = 0.05e-12 + 0.1e-12 * vctrl
    return vctrl, target / (2 * total) * slope


def test_bank_lock_points_match_the_tank_in_both_orders():
    levels = list(np.linspace(0.35, 1.45, 5))
    target = 4.0e9
    frequencies = {band: tank(band, levels) for band in (0, 15)}
    for probe in ((0, 15), (15, 0)):
        points = bank_lock_points(probe, levels, frequencies, range(16), target, monotone_lock)
        assert [point[0] for point in points] == [9, 10, 11, 12, 13, 14]
        for band, vctrl, kvco in points:
            expected_vctrl, expected_kvco = exact_lock(band, target)
            assert vctrl == pytest.approx(expected_vctrl, rel=5e-3, abs=0)
            assert kvco == pytest.approx(expected_kvco, rel=1e-2, abs=0)
    highest = max(points, key=lambda point: point[2])
    assert highest[0] == 14


def test_bank_lock_points_reject_bad_probes():
    levels = [0.35, 0.9, 1.45]
    frequencies = {band: tank(band, levels) for band in (0, 15)}
    with pytest.raises(MeasureError):
        bank_lock_points((0, 0), levels, frequencies, range(16), 4e9, monotone_lock)
    with pytest.raises(MeasureError):
        bank_lock_points((0, 15), levels[:2], {0: frequencies[0][:2], 15: frequencies[15][:2]}, range(16), 4e9,
                         monotone_lock)
    garbled = {0: frequencies[0], 15: np.array([np.nan, 1.0, 1.0])}
    with pytest.raises(MeasureError):
        bank_lock_points((0, 15), levels, garbled, range(16), 4e9, monotone_lock)
    crossing = {0: frequencies[0], 15: frequencies[0][::-1]}
    with pytest.raises(MeasureError):
        bank_lock_points((0, 15), levels, crossing, range(16), 4e9, monotone_lock)


def test_monotone_lock_known_tank_in_both_directions():
    levels = np.linspace(0.35, 1.45, 5)
    frequencies = tank(11, levels)
    vctrl, kvco = monotone_lock(levels, frequencies, 4.0e9)
    expected_vctrl, expected_kvco = exact_lock(11, 4.0e9)
    assert vctrl == pytest.approx(expected_vctrl, rel=5e-3, abs=0)
    assert kvco == pytest.approx(expected_kvco, rel=1e-2, abs=0)
    assert monotone_lock(levels[::-1], frequencies[::-1], 4.0e9)[0] == pytest.approx(vctrl, rel=1e-9, abs=0)
    falling = monotone_lock(levels, frequencies[::-1], 4.0e9)
    assert falling[1] == pytest.approx(-kvco, rel=1e-9, abs=0)


def test_monotone_lock_rejects_bad_curves():
    levels = np.linspace(0.35, 1.45, 5)
    frequencies = tank(11, levels)
    with pytest.raises(MeasureError):
        monotone_lock(levels, frequencies, 3.0e9)
    bent = frequencies.copy()
    bent[2] = bent[4] + 1e6
    with pytest.raises(MeasureError):
        monotone_lock(levels, bent, 4.0e9)
    with pytest.raises(MeasureError):
        monotone_lock(levels[:4], frequencies, 4.0e9)
    with pytest.raises(MeasureError):
        monotone_lock(np.array([0.35, 0.35, 0.9, 1.2, 1.45]), frequencies, 4.0e9)
