import numpy as np
import pytest

from measure import MeasureError
from measure.window import hysteresis, separations, trips, value_at

VDD = 1.8
SWEEP = np.linspace(0, VDD, 1801)
KNOWN = {"vlow": 0.35, "vnear_low": 0.45, "vnear_high": 1.33, "vhigh": 1.43}


def ramp(sweep, trip, edge, width=0.004):
    """A logic output that swings rail to rail over width around trip."""
    rising = VDD * np.clip((sweep - trip) / width + 0.5, 0, 1)
    return rising if edge == "rise" else VDD - rising


def outputs(sweep, points=KNOWN):
    return {"vlow": ramp(sweep, points["vlow"], "fall"), "vnear_low": ramp(sweep, points["vnear_low"], "fall"),
            "vnear_high": ramp(sweep, points["vnear_high"], "rise"), "vhigh": ramp(sweep, points["vhigh"], "rise")}


def test_trips_known_answer():
    found = trips(SWEEP, outputs(SWEEP), VDD / 2)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=0)


def test_trips_from_a_falling_sweep():
    sweep = SWEEP[::-1]
    found = trips(sweep, outputs(sweep), VDD / 2)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=0)


def test_trips_reject_swapped_polarity():
    swapped = outputs(SWEEP)
    swapped["vnear_low"] = VDD - swapped["vnear_low"]
    with pytest.raises(MeasureError):
        trips(SWEEP, swapped, VDD / 2)


def test_trips_reject_bad_input():
    missing = outputs(SWEEP)
    del missing["vnear_high"]
    with pytest.raises(MeasureError):
        trips(SWEEP, missing, VDD / 2)
    short = outputs(SWEEP)
    short["vhigh"] = short["vhigh"][:-1]
    with pytest.raises(MeasureError):
        trips(SWEEP, short, VDD / 2)
    garbled = outputs(SWEEP)
    garbled["vlow"][500] = np.nan
    with pytest.raises(MeasureError):
        trips(SWEEP, garbled, VDD / 2)
    stuck = outputs(SWEEP)
    stuck["vnear_high"] = np.zeros_like(SWEEP)
    with pytest.raises(MeasureError):
        trips(SWEEP, stuck, VDD / 2)
    glitch = outputs(SWEEP)
    glitch["vnear_low"][1000] = VDD
    with pytest.raises(MeasureError):
        trips(SWEEP, glitch, VDD / 2)


def test_separations_known_answer_and_sides():
    low, high = separations(KNOWN)
    assert low == pytest.approx(0.10, rel=1e-9, abs=0)
    assert high == pytest.approx(0.10, rel=1e-9, abs=0)
    lopsided = dict(KNOWN, vnear_low=0.41, vnear_high=1.28)
    low, high = separations(lopsided)
    assert low == pytest.approx(0.06, rel=1e-9, abs=0)
    assert high == pytest.approx(0.15, rel=1e-9, abs=0)


def test_separation_is_negative_when_inner_is_outside():
    low, high = separations(dict(KNOWN, vnear_low=0.30, vnear_high=1.50))
    assert low == pytest.approx(-0.05, rel=1e-9, abs=0)
    assert high == pytest.approx(-0.07, rel=1e-9, abs=0)


def test_separations_reject_bad_input():
    with pytest.raises(MeasureError):
        separations({name: value for name, value in KNOWN.items() if name != "vhigh"})
    with pytest.raises(MeasureError):
        separations(dict(KNOWN, vnear_low=np.nan))


def test_hysteresis_in_both_orders():
    rising = dict(KNOWN)
    falling = dict(KNOWN, vlow=0.34, vnear_high=1.35)
    assert hysteresis(rising, falling) == pytest.approx(0.02, rel=1e-9, abs=0)
    assert hysteresis(falling, rising) == pytest.approx(-0.02, rel=1e-9, abs=0)
    falling = dict(KNOWN, vlow=0.32, vnear_high=1.35)
    assert hysteresis(rising, falling) == pytest.approx(-0.03, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        hysteresis(rising, {"vlow": 0.35})


def test_value_at_known_answer_and_range():
    current = -2e-5 - 1e-6 * SWEEP
    assert value_at(SWEEP, current, 0.9) == pytest.approx(-2.09e-5, rel=1e-9, abs=0)
    assert value_at(SWEEP[::-1], current[::-1], 0.9) == pytest.approx(-2.09e-5, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        value_at(SWEEP, current, 2.0)
    with pytest.raises(MeasureError):
        value_at(SWEEP, current[:-1], 0.9)
    with pytest.raises(MeasureError):
        value_at(np.r_[SWEEP[:5], SWEEP[3]], current[:6], 0.1)
