import numpy as np
import pytest

from tb.edges import STEP_S, divide_by_two, period_start, steps, thermometer_count


def run(fref_hz, ffb_hz, periods, offset_s=1e-9):
    """fb2 changes for fb rising edges at a fixed frequency, fed one reference period at a time."""
    period = 1.0 / fref_hz
    fb_edges = offset_s + np.arange(int(periods * ffb_hz / fref_hz) + 2) / ffb_hz
    level, changes = 0, []
    for index in range(periods):
        start = period_start(index, fref_hz) * STEP_S
        inside = fb_edges[(fb_edges >= index * period) & (fb_edges < (index + 1) * period)]
        new, level = divide_by_two(list(inside - start), start, level)
        changes += new
    return changes


def rising_frequency(changes):
    rises = np.array([step for step, level in changes if level == 1]) * STEP_S
    return (rises.size - 1) / (rises[-1] - rises[0]), rises


def test_fb2_is_half_of_fb_at_lock():
    changes = run(125e6, 125e6, 200)
    frequency, rises = rising_frequency(changes)
    assert rises.size == 100
    assert frequency == pytest.approx(62.5e6, rel=1e-9, abs=0)
    assert np.diff(rises) == pytest.approx(16e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("ffb_hz", [118.3e6, 131.7e6])
def test_fb2_follows_fb_off_the_reference(ffb_hz):
    frequency, _ = rising_frequency(run(121.9e6, ffb_hz, 400))
    assert frequency == pytest.approx(ffb_hz / 2, rel=1e-6, abs=0)


def test_fb2_toggles_on_every_fb_edge():
    changes, level = divide_by_two([1e-9, 5e-9], 16e-9, 1)
    assert changes == [(17_000_000, 0), (21_000_000, 1)]
    assert level == 1


def test_period_starts_do_not_build_up_rounding():
    fref_hz = 121.9e6
    assert period_start(100_000, fref_hz) == round(100_000 / fref_hz / STEP_S)
    assert period_start(1, fref_hz) == 8_203_445
    assert steps(8e-9) == 8_000_000


@pytest.mark.parametrize("edges", [[2e-9, 1e-9], [1e-9, 1e-9], [-1e-9], [float("nan")], ["1e-9"], [True]])
def test_divide_by_two_refuses_garbled_edges(edges):
    with pytest.raises(ValueError):
        divide_by_two(edges, 0.0, 0)


@pytest.mark.parametrize("level", [2, None, "0"])
def test_divide_by_two_refuses_an_unknown_level(level):
    with pytest.raises(ValueError):
        divide_by_two([1e-9], 0.0, level)


@pytest.mark.parametrize("bad", [(-1, 125e6), (1.5, 125e6), (1, 0.0), (1, float("inf"))])
def test_period_start_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        period_start(*bad)


def test_thermometer_count():
    assert thermometer_count("000000000000000") == 0
    assert thermometer_count("000000000000111") == 3
    assert thermometer_count("111111111111111") == 15


@pytest.mark.parametrize("bits", ["000000000000101", "111000000000000", "00000000000011", "0000000000001x1", ""])
def test_thermometer_count_refuses_other_codes(bits):
    with pytest.raises(ValueError):
        thermometer_count(bits)
