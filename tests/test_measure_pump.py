import numpy as np
import pytest

from bench.measure import MeasureError
from bench.measure_pump import (capacitance, gain, largest_step_pct, mismatch_pct, ripple_amplitude,
                                spur_dbc, trip_point)

FREF = 125e6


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


def test_gain_sign_and_size():
    assert gain(4.00e9, 4.026e9, 0.8, 1.0) == pytest.approx(130e6, abs=0, rel=1e-6)
    assert gain(4.026e9, 4.00e9, 0.8, 1.0) == pytest.approx(-130e6, abs=0, rel=1e-6)
    with pytest.raises(MeasureError):
        gain(4e9, 4.1e9, 0.9, 0.9)
    with pytest.raises(MeasureError):
        gain(np.nan, 4.1e9, 0.8, 1.0)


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
