from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, crossings
from measure.buffer import follower_duty, pulse_shares, reference_window
from bench.spice import read_table

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
TANK = 6e-9 + PERIOD * np.arange(25)
STOP = 13e-9
RAMP = 10e-12


def clock(rises, falls, start_high=False, stop=STOP, points=20000):
    """0 to 1.8 V waveform whose 0.9 V crossings fall exactly on the given edges."""
    edges = sorted([(t, 1.8) for t in rises] + [(t, 0.0) for t in falls])
    knots_t, knots_v = [0.0], [1.8 if start_high else 0.0]
    for edge, level in edges:
        knots_t += [edge - RAMP / 2, edge + RAMP / 2]
        knots_v += [knots_v[-1], level]
    knots_t.append(stop)
    knots_v.append(knots_v[-1])
    time = np.union1d(np.linspace(0.0, stop, points), knots_t)
    return time, np.interp(time, knots_t, knots_v)


def follower(duty, delay=37e-12, period=PERIOD, first=5e-9, last=STOP - PERIOD):
    rises = np.arange(first + delay, last, period)
    return clock(rises, rises + duty * period)


# healthy outputs

@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_of_a_follower(duty):
    duty_pct, counted = follower_duty(*follower(duty), 0.9, TANK)
    assert counted
    assert duty_pct == pytest.approx(100 * duty, rel=1e-6, abs=0)


@pytest.mark.parametrize("delay", [0.0, 1e-12, 120e-12, 249e-12])
def test_duty_independent_of_delay(delay):
    duty_pct, counted = follower_duty(*follower(0.45, delay=delay), 0.9, TANK)
    assert counted
    assert duty_pct == pytest.approx(45.0, rel=1e-6, abs=0)


def test_duty_level_follows_argument():
    time, value = follower(0.5)
    duty_pct, _ = follower_duty(time, 0.5 * value + 0.2, 0.65, TANK)
    assert duty_pct == pytest.approx(50.0, rel=1e-6, abs=0)


# stalled outputs

@pytest.mark.parametrize("start_high, expected", [(True, 100.0), (False, 0.0)])
def test_flat_output(start_high, expected):
    time, value = clock([], [], start_high=start_high)
    assert follower_duty(time, value, 0.9, TANK) == (expected, False)


@pytest.mark.parametrize("stop_high, expected", [(True, 100.0), (False, 0.0)])
def test_output_stops_inside_window(stop_high, expected):
    rises = np.arange(5e-9, 7.2e-9, PERIOD)
    falls = rises + 0.5 * PERIOD
    if stop_high:
        falls = falls[:-1]
    time, value = clock(rises, falls)
    assert follower_duty(time, value, 0.9, TANK) == (expected, False)


@pytest.mark.parametrize("first", [6e-9 + 1.2 * PERIOD, 8e-9])
def test_output_starts_late(first):
    rises = np.arange(first, STOP - PERIOD, PERIOD)
    duty_pct, counted = follower_duty(*clock(rises, rises + 0.5 * PERIOD), 0.9, TANK)
    assert not counted
    assert duty_pct == 0.0


# miscounting outputs

@pytest.mark.parametrize("ratio", [2, 3])
def test_divided_output(ratio):
    duty_pct, counted = follower_duty(*follower(0.5, period=ratio * PERIOD), 0.9, TANK)
    assert not counted
    assert duty_pct in (0.0, 100.0)


def edges():
    rises = np.arange(5e-9 + 37e-12, STOP - PERIOD, PERIOD)
    return rises, rises + 0.5 * PERIOD


@pytest.mark.parametrize("index", [8, 20])
def test_one_missing_fall_reads_high(index):
    rises, falls = edges()
    duty_pct, counted = follower_duty(*clock(np.delete(rises, index + 1), np.delete(falls, index)), 0.9, TANK)
    assert not counted
    assert duty_pct == 100.0


@pytest.mark.parametrize("index", [8, 20])
def test_one_missing_rise_reads_low(index):
    rises, falls = edges()
    duty_pct, counted = follower_duty(*clock(np.delete(rises, index + 1), np.delete(falls, index + 1)), 0.9, TANK)
    assert not counted
    assert duty_pct == 0.0


def test_glitch_reads_as_its_pulse():
    rises = np.arange(5e-9 + 37e-12, STOP - PERIOD, PERIOD)
    falls = rises + 0.5 * PERIOD
    glitch = rises[14] + 0.7 * PERIOD
    time, value = clock(np.append(rises, glitch), np.append(falls, glitch + 0.05 * PERIOD))
    duty_pct, counted = follower_duty(time, value, 0.9, TANK)
    assert not counted
    assert duty_pct == pytest.approx(5.0, rel=1e-3, abs=0)


def test_slow_output_with_healthy_pulses_raises():
    with pytest.raises(MeasureError, match="no pulse out of place"):
        follower_duty(*follower(0.5, period=1.06 * PERIOD), 0.9, TANK)


# worst pulse

@pytest.mark.parametrize("order", [(0.2, 0.9), (0.9, 0.2)])
def test_pulse_shares_both_sides(order):
    rises = np.array([6.1e-9, 6.1e-9 + PERIOD])
    falls = rises + np.array(order) * PERIOD
    time, value = clock(rises, falls)
    shares, bounds = pulse_shares(time, value, 0.9, 6e-9, 6.6e-9, PERIOD)
    assert bounds[1:-1] == pytest.approx(np.sort(np.concatenate([rises, falls])), rel=1e-9, abs=0)
    # the low pulse between the two takes the first pulse's share, and the cut ends are dropped
    assert shares == pytest.approx([100 * order[0], 100 * order[0], 100 * order[1]], rel=1e-6, abs=0)


def test_pulse_shares_keep_a_cut_end_of_a_whole_period():
    time, value = clock([6.1e-9], [6.2e-9])
    shares, _ = pulse_shares(time, value, 0.9, 6e-9, 6.6e-9, PERIOD)
    assert shares == pytest.approx([40.0, 0.0], rel=1e-6, abs=0)


def long_and_glitch(long_index, glitch_index, long_high):
    """A follower with one pulse stretched over a skipped edge and a 0.06 period glitch of the other level."""
    rises, falls = edges()
    if long_high:
        rises, falls = np.delete(rises, long_index + 1), np.delete(falls, long_index)
        glitch = rises[glitch_index] + 0.6 * PERIOD
        rises, falls = np.append(rises, glitch), np.append(falls, glitch + 0.06 * PERIOD)
    else:
        rises, falls = np.delete(rises, long_index + 1), np.delete(falls, long_index + 1)
        glitch = rises[glitch_index] + 0.2 * PERIOD
        falls, rises = np.append(falls, glitch), np.append(rises, glitch + 0.06 * PERIOD)
    return clock(rises, falls)


@pytest.mark.parametrize("long_index, glitch_index", [(6, 18), (18, 6)])
def test_worst_pulse_in_both_orders(long_index, glitch_index):
    # the stretched pulse reads 100 or 0 and the glitch 6 or 94, 44 points from 50 on the other side
    duty_pct, counted = follower_duty(*long_and_glitch(long_index, glitch_index, True), 0.9, TANK)
    assert not counted
    assert duty_pct == 100.0
    duty_pct, counted = follower_duty(*long_and_glitch(long_index, glitch_index, False), 0.9, TANK)
    assert not counted
    assert duty_pct == 0.0


def test_glitches_alone_read_as_the_glitch():
    rises, falls = edges()
    dip = rises[9] + 0.2 * PERIOD
    time, value = clock(np.append(rises, dip + 0.06 * PERIOD), np.append(falls, dip))
    assert follower_duty(time, value, 0.9, TANK) == (pytest.approx(94.0, rel=1e-6, abs=0), False)


@pytest.mark.parametrize("order", [(0.06, 0.2), (0.2, 0.06)])
def test_worst_glitch_in_both_orders(order):
    # a glitch at 0.6 of a low phase leaves low pulses of 0.1 (share 90) and 0.34 or 0.2 of a period
    rises, falls = edges()
    extra = rises[[7, 17]] + 0.6 * PERIOD
    time, value = clock(np.append(rises, extra), np.append(falls, extra + np.array(order) * PERIOD))
    duty_pct, counted = follower_duty(time, value, 0.9, TANK)
    assert not counted
    assert duty_pct == pytest.approx(6.0, rel=1e-6, abs=0)


# garbled input

@pytest.mark.parametrize("reference", [
    TANK[:16],
    np.append(TANK[:-1], np.nan),
    TANK[::-1],
    np.insert(TANK, 5, TANK[5]),
    TANK.reshape(5, 5),
])
def test_reference_garbled(reference):
    with pytest.raises(MeasureError):
        reference_window(reference, 16)


def test_reference_shorter_than_asked():
    assert reference_window(TANK, 24).size == 25
    with pytest.raises(MeasureError, match="26 rising edges"):
        follower_duty(*follower(0.5), 0.9, TANK, least_cycles=25)


def test_waveform_short_of_window():
    time, value = follower(0.5)
    keep = time < 11e-9
    with pytest.raises(MeasureError, match="does not cover"):
        follower_duty(time[keep], value[keep], 0.9, TANK)


@pytest.mark.parametrize("damage", ["nan", "length", "order", "empty"])
def test_waveform_garbled(damage):
    time, value = follower(0.5)
    if damage == "nan":
        value = value.copy()
        value[5000] = np.nan
    elif damage == "length":
        value = value[:-1]
    elif damage == "order":
        time = time.copy()
        time[[4000, 4001]] = time[[4001, 4000]]
    else:
        time, value = np.array([]), np.array([])
    with pytest.raises(MeasureError):
        follower_duty(time, value, 0.9, TANK)


# buffer bench output at tt, healthy and with the planted outbuf fault

def bench_case(name):
    table = read_table(CASES / name)
    time = table["time"]
    tank = crossings(time, table["v(tankp)"] - table["v(tankn)"], 0.0, "rise")
    return table, tank[tank >= 6e-9]


def test_healthy_bench_output():
    table, tank = bench_case("buffer_healthy_tt.txt")
    for side in ("p", "n"):
        duty_pct, counted = follower_duty(table["time"], table[f"v(clk_out_{side})"], 0.9, tank)
        assert counted
        assert 49.5 < duty_pct < 50.5


def test_faulted_bench_output():
    table, tank = bench_case("buffer_outbuf_fault_tt.txt")
    duty_pct, counted = follower_duty(table["time"], table["v(clk_out_p)"], 0.9, tank)
    assert counted
    assert 38.0 < duty_pct < 40.0
    # clk_out_n rises 4 times after 6 ns and then stops high
    assert follower_duty(table["time"], table["v(clk_out_n)"], 0.9, tank) == (100.0, False)
