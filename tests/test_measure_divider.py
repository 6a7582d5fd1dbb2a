import numpy as np
import pytest

from measure import MeasureError
from measure.divider import count_ratios, divides, next_trial, pass_band, standby

INPUT_HZ = 4e9


def clock_on(time, frequency_hz, delay=0.0):
    phase = (time - delay) * frequency_hz % 1.0
    return np.where((phase < 0.5) & (time >= delay), 1.8, 0.0)


def square(frequency_hz, stop, delay=0.0, points=40000):
    """0 to 1.8 V square wave of 50% duty, sampled finely enough for 0.01% in frequency."""
    time = np.linspace(0.0, stop, points)
    return time, clock_on(time, frequency_hz, delay)


def outputs(fb_ratio, fb2_ratio, stop=120e-9):
    time, fb = square(INPUT_HZ / fb_ratio, stop, delay=0.3e-9)
    _, fb2 = square(INPUT_HZ / fb_ratio / fb2_ratio, stop, delay=0.3e-9)
    return time, fb, fb2


# count

@pytest.mark.parametrize("fb_ratio, fb2_ratio", [(32, 2), (16, 2), (32, 4), (64, 1)])
def test_count_ratios_known(fb_ratio, fb2_ratio):
    time, fb, fb2 = outputs(fb_ratio, fb2_ratio, stop=200e-9)
    measured = count_ratios(time, fb, fb2, 0.9, INPUT_HZ, 25e-9)
    assert measured == pytest.approx((fb_ratio, fb2_ratio), rel=2e-3, abs=0)


def test_count_ratios_are_not_swapped():
    time, fb, fb2 = outputs(32, 2)
    fb_ratio, fb2_ratio = count_ratios(time, fb, fb2, 0.9, INPUT_HZ, 25e-9)
    assert fb_ratio == pytest.approx(32, rel=2e-3, abs=0)
    assert fb2_ratio == pytest.approx(2, rel=2e-3, abs=0)


def test_count_ratios_follow_start():
    slow_t, slow = square(INPUT_HZ / 64, 60e-9)
    fast_t, fast = square(INPUT_HZ / 32, 100e-9)
    time = np.concatenate([slow_t, 60e-9 + fast_t[1:]])
    fb = np.concatenate([slow, fast[1:]])
    fb2 = clock_on(time, INPUT_HZ / 64)
    assert count_ratios(time, fb, fb2, 0.9, INPUT_HZ, 61e-9)[0] == pytest.approx(32, rel=2e-3, abs=0)
    assert count_ratios(time, fb, fb2, 0.9, INPUT_HZ, 0.0)[0] > 33


def test_count_ratios_stalled_output():
    time, fb, fb2 = outputs(32, 2)
    with pytest.raises(MeasureError, match="rising edges"):
        count_ratios(time, np.zeros_like(fb), fb2, 0.9, INPUT_HZ, 25e-9)
    with pytest.raises(MeasureError, match="rising edges"):
        count_ratios(time, fb, np.full_like(fb2, 1.8), 0.9, INPUT_HZ, 25e-9)


@pytest.mark.parametrize("input_hz", [0.0, -4e9, np.nan, np.inf])
def test_count_ratios_bad_input_frequency(input_hz):
    time, fb, fb2 = outputs(32, 2)
    with pytest.raises(MeasureError, match="input frequency"):
        count_ratios(time, fb, fb2, 0.9, input_hz, 25e-9)


def test_count_ratios_garbled_waveform():
    time, fb, fb2 = outputs(32, 2)
    with pytest.raises(MeasureError):
        count_ratios(time[:-1], fb, fb2, 0.9, INPUT_HZ, 25e-9)
    fb = fb.copy()
    fb[100] = np.nan
    with pytest.raises(MeasureError):
        count_ratios(time, fb, fb2, 0.9, INPUT_HZ, 25e-9)


@pytest.mark.parametrize("ratios, expected", [
    ((32.0, 2.0), True),
    ((32.02, 1.999), True),
    ((31.9, 2.0), False),
    ((33.0, 2.0), False),
    ((16.0, 2.0), False),
    ((32.0, 1.0), False),
    ((32.0, 2.01), False),
    ((2.0, 32.0), False),
])
def test_divides(ratios, expected):
    assert divides(ratios) is expected


def test_divides_other_ratio():
    assert divides((16.0, 2.0), ratio=16)
    assert not divides((32.0, 2.0), ratio=16)


# sweep and pass band

def swept(divides, centre=4.0, bounds=(2.0, 7.0), step=0.5, resolution=0.0625, most=40):
    """The runs that next_trial asks for against a divider that passes where divides(ghz) is true."""
    tried = {}
    for bound in bounds:
        for _ in range(most):
            ghz = next_trial(tried, centre, bound, step, resolution)
            if ghz is None:
                break
            tried[ghz] = divides(ghz)
        else:
            raise AssertionError("sweep did not end")
    return tried


def test_sweep_known_edges():
    tried = swept(lambda ghz: 3.03 <= ghz <= 5.61)
    low, high, low_failed, high_failed = pass_band(tried, 4.0, 2.0, 7.0)
    assert (low, low_failed) == pytest.approx((3.0625, 3.0), rel=1e-12, abs=0)
    assert (high, high_failed) == pytest.approx((5.5625, 5.625), rel=1e-12, abs=0)
    # the centre, 2 steps down and 3 halvings, 4 steps up and 3 halvings
    assert len(tried) == 13


@pytest.mark.parametrize("divides, expected", [
    (lambda ghz: ghz >= 3.3, (3.3125, 7.0, 3.25, None)),
    (lambda ghz: ghz <= 4.7, (2.0, 4.6875, None, 4.75)),
])
def test_sweep_failure_on_one_side(divides, expected):
    found = pass_band(swept(divides), 4.0, 2.0, 7.0)
    assert found[:2] == pytest.approx(expected[:2], rel=1e-12, abs=0)
    assert found[2:] == expected[2:]


def test_sweep_without_failure_gives_bounds():
    tried = swept(lambda ghz: True)
    assert pass_band(tried, 4.0, 2.0, 7.0) == (2.0, 7.0, None, None)
    assert sorted(tried) == [2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0]


def test_sweep_stops_at_a_failing_centre():
    tried = swept(lambda ghz: ghz != 4.0)
    assert tried == {4.0: False}
    low, high, low_failed, high_failed = pass_band(tried, 4.0, 2.0, 7.0)
    assert (low, high) == (7.0, 2.0)
    assert low > 3.5 and high < 4.6
    assert low_failed == high_failed == 4.0


def test_pass_band_takes_the_unbroken_run():
    tried = {2.0: True, 3.0: False, 3.5: True, 4.0: True, 4.5: True, 5.0: False, 6.0: True}
    assert pass_band(tried, 4.0, 2.0, 7.0) == (3.5, 4.5, 3.0, 5.0)
    assert pass_band({3.0: True, 4.0: True, 5.0: True}, 4.0, 2.0, 7.0) == (3.0, 5.0, None, None)


def test_next_trial_steps_clip_and_halve():
    assert next_trial({}, 4.0, 2.0, 0.5, 0.0625) == 4.0
    assert next_trial({4.0: True}, 4.0, 2.0, 0.5, 0.0625) == 3.5
    assert next_trial({4.0: True}, 4.0, 7.0, 0.5, 0.0625) == 4.5
    assert next_trial({4.0: True, 2.5: True}, 4.0, 2.2, 0.5, 0.0625) == 2.2
    assert next_trial({4.0: True, 3.5: True, 3.0: False}, 4.0, 2.0, 0.5, 0.0625) == 3.25
    assert next_trial({4.0: True, 3.5: True, 3.0: False}, 4.0, 7.0, 0.5, 0.0625) == 4.5
    assert next_trial({4.0: True, 3.5: True, 3.4375: False}, 4.0, 2.0, 0.5, 0.0625) is None


@pytest.mark.parametrize("tried, centre, low_bound, high_bound", [
    ({}, 4.0, 2.0, 7.0),
    ({3.5: True, 4.5: True}, 4.0, 2.0, 7.0),
    ({4.0: True, 8.0: True}, 4.0, 2.0, 7.0),
    ({4.0: True}, 4.0, 5.0, 7.0),
    ({4.0: True}, 4.0, 2.0, np.nan),
    ({4.0: True, np.nan: True}, 4.0, 2.0, 7.0),
    ({4.0: 1, 4.5: 1}, 4.0, 2.0, 7.0),
    ({4.0: "yes"}, 4.0, 2.0, 7.0),
    ([(4.0, True)], 4.0, 2.0, 7.0),
])
def test_pass_band_garbled(tried, centre, low_bound, high_bound):
    with pytest.raises(MeasureError):
        pass_band(tried, centre, low_bound, high_bound)


@pytest.mark.parametrize("step, resolution, bound", [
    (0.0, 0.0625, 2.0), (0.5, 0.0, 2.0), (0.5, 1.0, 2.0), (np.nan, 0.0625, 2.0), (0.5, 0.0625, 4.0),
])
def test_next_trial_garbled(step, resolution, bound):
    with pytest.raises(MeasureError):
        next_trial({4.0: True}, 4.0, bound, step, resolution)


# standby

def test_standby_ref2_and_quiet_fb():
    time, ref2 = square(62.5e6, 150e-9, delay=1e-9)
    ref2_hz, fb_edges = standby(time, ref2, np.zeros_like(ref2), 0.9, 25e-9)
    assert ref2_hz == pytest.approx(62.5e6, rel=2e-3, abs=0)
    assert fb_edges == 0


def test_standby_counts_fb_after_start_only():
    time, ref2 = square(62.5e6, 150e-9, delay=1e-9)
    fb = np.where((time > 10e-9) & (time < 12e-9), 1.8, 0.0)
    assert standby(time, ref2, fb, 0.9, 25e-9)[1] == 0
    fb = np.where((time > 30e-9) & (time < 32e-9), 1.8, 0.0)
    assert standby(time, ref2, fb, 0.9, 25e-9)[1] == 2


def test_standby_ref2_not_fb():
    time, ref2 = square(62.5e6, 150e-9, delay=1e-9)
    _, fb = square(125e6, 150e-9, delay=1e-9)
    ref2_hz, fb_edges = standby(time, ref2, fb, 0.9, 25e-9)
    assert ref2_hz == pytest.approx(62.5e6, rel=2e-3, abs=0)
    assert fb_edges > 20


def test_standby_stalled_ref2():
    time = np.linspace(0.0, 150e-9, 1000)
    with pytest.raises(MeasureError, match="rising edges"):
        standby(time, np.full_like(time, 1.8), np.zeros_like(time), 0.9, 25e-9)
