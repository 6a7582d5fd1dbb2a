import numpy as np
import pytest

from measure import MeasureError, worst
from measure.pump import (bands_near, capacitance, charge_per_period, highest_gain_lock, largest_departure,
                          largest_step_pct, lock_offset, mismatch_pct, overlap, ripple_amplitude, spur_dbc,
                          swing_pct, value_at)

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
    assert ripple_amplitude(time, value, FREF, 0, 20 / FREF) < 2.1e-3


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
    assert spur_dbc(250e6, 1e-3, FREF) == pytest.approx(-60.0, abs=1e-9, rel=1e-6)
    assert spur_dbc(-250e6, 2e-3, FREF) == pytest.approx(-60.0 + 20 * np.log10(2), abs=1e-9, rel=1e-6)


def test_spur_dbc_rejects_bad_input():
    for args in ((0, 1e-3, FREF), (250e6, 0, FREF), (250e6, 1e-3, 0), (np.nan, 1e-3, FREF)):
        with pytest.raises(MeasureError):
            spur_dbc(*args)


def bank(bands, base=4.6e9, element=0.03):
    """Band frequencies of a tank whose capacitance grows by one element a band code."""
    return base / np.sqrt(1 + element * np.asarray(bands, dtype=float))


def test_bands_near_known_bank():
    probes = [0, 8, 15]
    # steps near 52 MHz: bands 10 and 11 sit 34 MHz above and 11 MHz below 4.0 GHz, 9 and 13 within two steps
    assert bands_near(probes, bank(probes), 4.0e9, 1.0) == [10, 11]
    assert bands_near(probes, bank(probes), 4.0e9, 2.0) == [9, 10, 11, 12, 13]
    assert bands_near(probes[::-1], bank(probes)[::-1], 4.0e9, 1.0) == [10, 11]


def test_bands_near_rejects_bad_input():
    with pytest.raises(MeasureError):
        bands_near([0, 8], bank([0, 8]), 4.0e9, 1.0)
    with pytest.raises(MeasureError):
        bands_near([0, 8, 8], bank([0, 8, 8]), 4.0e9, 1.0)
    with pytest.raises(MeasureError):
        bands_near([0, 8, 15], [4.6e9, np.nan, 3.9e9], 4.0e9, 1.0)
    with pytest.raises(MeasureError):
        bands_near([0, 8, 15], bank([15, 8, 0]), 4.0e9, 1.0)


LEVELS = np.linspace(0.35, 1.45, 12)


def curve(centre_hz, gain, bend, levels=LEVELS):
    """A rising tuning curve whose gain falls by bend (Hz/V^2) from gain at 0.35 V."""
    v = np.asarray(levels) - 0.35
    return centre_hz + gain * v - 0.5 * bend * v ** 2


def test_highest_gain_lock_picks_the_band_and_level():
    # band 6 reaches 3.95 GHz at the low end, where its gain is 200 MHz/V; band 7 starts below the range
    # and reaches it only at 0.6 V, where its gain is lower
    curves = {6: curve(3.95e9, 200e6, 100e6), 7: curve(3.85e9, 200e6, 100e6)}
    band, vctrl, frequency, gain = highest_gain_lock(LEVELS, curves, 3.9008e9, 4.0992e9)
    assert band == 6
    assert vctrl == pytest.approx(0.35, rel=1e-6, abs=0)
    assert frequency == pytest.approx(3.95e9, rel=1e-6, abs=0)
    assert gain == pytest.approx(200e6, rel=2e-2, abs=0)
    assert highest_gain_lock(LEVELS, {7: curves[7], 6: curves[6]}, 3.9008e9, 4.0992e9)[0] == 6


def test_highest_gain_lock_stops_at_the_top_of_the_range():
    # band 5's gain grows with vctrl and it leaves the range at 1.17 V, where its gain is 264 MHz/V
    curves = {5: curve(3.95e9, 100e6, -200e6), 6: curve(3.80e9, 120e6, 0.0)}
    band, vctrl, frequency, gain = highest_gain_lock(LEVELS, curves, 3.9008e9, 4.0992e9)
    expected = 0.35 + (-100 + np.sqrt(100 ** 2 + 4 * 100 * 149.2)) / 200
    assert band == 5
    assert vctrl == pytest.approx(expected, rel=5e-3, abs=0)
    assert frequency == pytest.approx(4.0992e9, rel=1e-4, abs=0)
    assert gain == pytest.approx(100e6 + 200e6 * (expected - 0.35), rel=2e-2, abs=0)


def test_highest_gain_lock_falling_curve_gives_its_size():
    falling = {3: curve(4.0e9, 150e6, 0.0)[::-1]}
    assert highest_gain_lock(LEVELS, falling, 3.9008e9, 4.0992e9)[3] == pytest.approx(150e6, rel=1e-6, abs=0)


def test_highest_gain_lock_rejects_bad_input():
    good = curve(3.95e9, 200e6, 100e6)
    with pytest.raises(MeasureError):
        highest_gain_lock(LEVELS, {6: curve(3.0e9, 200e6, 100e6)}, 3.9008e9, 4.0992e9)
    with pytest.raises(MeasureError):
        highest_gain_lock(LEVELS, {6: good[:-1]}, 3.9008e9, 4.0992e9)
    bent = good.copy()
    bent[5] = bent[7]
    with pytest.raises(MeasureError):
        highest_gain_lock(LEVELS, {6: bent}, 3.9008e9, 4.0992e9)
    garbled = good.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        highest_gain_lock(LEVELS, {6: garbled}, 3.9008e9, 4.0992e9)
    with pytest.raises(MeasureError):
        highest_gain_lock(LEVELS[::-1], {6: good}, 3.9008e9, 4.0992e9)
    with pytest.raises(MeasureError):
        highest_gain_lock(LEVELS, {}, 3.9008e9, 4.0992e9)


def test_largest_step_in_both_orders():
    currents = np.array([400.0, 421.5, 450.0, 471.5])
    assert largest_step_pct(currents, 430.0) == pytest.approx(28.5 / 430 * 100, abs=0, rel=1e-6)
    assert largest_step_pct(currents[::-1], 430.0) == pytest.approx(28.5 / 430 * 100, abs=0, rel=1e-6)
    with pytest.raises(MeasureError):
        largest_step_pct([430.0], 430.0)
    with pytest.raises(MeasureError):
        largest_step_pct(currents, 0.0)


def test_mismatch_sign():
    assert mismatch_pct(440.0, 420.0)[0] == pytest.approx(20 / 430 * 100, abs=0, rel=1e-6)
    assert mismatch_pct(420.0, 440.0)[0] == pytest.approx(-20 / 430 * 100, abs=0, rel=1e-6)
    with pytest.raises(MeasureError):
        mismatch_pct([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        mismatch_pct(0.0, 0.0)


def test_capacitance_known_value():
    frequency = np.array([1e5, 1e6])
    assert capacitance(frequency, 2 * np.pi * frequency * 0.3e-12) == pytest.approx([0.3e-12, 0.3e-12], abs=0, rel=1e-6)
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
    time, up, down = gates(300e-12)
    assert overlap(time, up, down, VDD / 2, PERIOD, 4 * PERIOD, 3) == pytest.approx(300e-12, rel=1e-3, abs=0)


def test_overlap_counts_only_both_on():
    # the up pulse starts 60 ps before the down pulse, so only the down pulse's width overlaps
    time, up, down = gates(150e-12, up_lead_s=60e-12)
    assert overlap(time, up, down, VDD / 2, PERIOD, 4 * PERIOD, 3) == pytest.approx(150e-12, rel=1e-3, abs=0)
    # swapped gates count the time both are off instead
    assert overlap(time, down, up, VDD / 2, PERIOD, 4 * PERIOD, 3) > 10 * 150e-12


def test_overlap_needs_pulses():
    time, up, down = gates(150e-12)
    with pytest.raises(MeasureError):
        overlap(time, np.full_like(up, VDD), down, VDD / 2, PERIOD, 4 * PERIOD, 3)
    with pytest.raises(MeasureError):
        overlap(time, up, down, VDD / 2, PERIOD, 5 * PERIOD, 3)
    with pytest.raises(MeasureError):
        overlap(time[:-1], up, down, VDD / 2, PERIOD, 4 * PERIOD, 3)


def test_swing_of_a_runt_and_a_full_pulse():
    time, up, down = gates(150e-12)
    assert swing_pct(down, VDD) == pytest.approx(100.0, rel=1e-6, abs=0)
    assert swing_pct(0.31 * down, VDD) == pytest.approx(31.0, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        swing_pct([0.9], VDD)
    with pytest.raises(MeasureError):
        swing_pct([0.0, np.nan], VDD)


def test_charge_per_period_known_pulses():
    time = np.linspace(0, 3 * PERIOD, 30001)
    phase = np.mod(time, PERIOD)
    # 430 uA for 100 ps up, then 400 uA for 60 ps down: 43 - 24 = 19 fC a period
    current = np.where(phase < 100e-12, 430e-6, 0.0) - np.where((phase >= 200e-12) & (phase < 260e-12), 400e-6, 0.0)
    assert charge_per_period(time, current, PERIOD, 3 * PERIOD, 2) == pytest.approx(19e-15, rel=2e-2, abs=0)
    assert charge_per_period(time, -current, PERIOD, 3 * PERIOD, 2) == pytest.approx(-19e-15, rel=2e-2, abs=0)
    with pytest.raises(MeasureError):
        charge_per_period(time, current, PERIOD, 4 * PERIOD, 3)
    with pytest.raises(MeasureError):
        charge_per_period(time, current[:-1], PERIOD, 3 * PERIOD, 2)


def test_lock_offset_line_in_both_orders():
    # 19 fC at zero lead and 0.43 mA of gain give zero charge at -44.2 ps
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
    assert worst(offsets) == pytest.approx(-7e-12, rel=1e-9, abs=0)
    assert worst(offsets[::-1]) == pytest.approx(-7e-12, rel=1e-9, abs=0)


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
