import dataclasses
import json

import numpy as np
import pytest

from model.fit import bank_fit
from model.loop import Loop, common_table, step_response, trim_table
from model.params import LoopParams, ParamsError
from model.zdomain import (LoopError, continuous_gain, crossover, gain_samples, open_loop,
                           open_loop_gain)


@pytest.fixture
def plan():
    return LoopParams.plan()


def lock_point(params, band=8, fref=125e6):
    return params.lock_vctrl(band, params.ratio * fref)


# parameters

def test_plan_frequency_and_gain(plan):
    assert plan.frequency(0, 0.9) == pytest.approx(4.35e9, rel=1e-9, abs=0)
    assert plan.frequency(15, 0.9) == pytest.approx(3.70e9, rel=1e-9, abs=0)
    assert plan.kvco(8, 0.4) == pytest.approx(130e6, rel=1e-6, abs=0)
    assert plan.icp_a[8] == pytest.approx(430e-6, rel=1e-9, abs=0)


def test_frequency_straight_beyond_grid():
    params = dataclasses.replace(LoopParams.plan(), vctrl_v=[0.5, 1.0, 1.5],
                                 band_hz={3: [3.9e9, 4.0e9, 4.2e9]})
    assert params.frequency(3, 0.0) == pytest.approx(3.9e9 - 0.5 * params.kvco(3, 0.5), rel=1e-12, abs=0)
    assert params.frequency("3", 2.0) == pytest.approx(4.2e9 + 0.5 * params.kvco(3, 1.5), rel=1e-12, abs=0)
    assert params.kvco(3, 1.4) > params.kvco(3, 0.6)
    with pytest.raises(ParamsError):
        params.frequency(4, 1.0)


def test_json_round_trip(plan, tmp_path):
    path = tmp_path / "loop_params.json"
    plan.to_json(path)
    assert set(json.loads(path.read_text())["band_hz"]) == {str(band) for band in range(16)}
    again = LoopParams.from_json(path)
    assert again == plan
    assert again.frequency(5, 1.1) == pytest.approx(plan.frequency(5, 1.1), rel=1e-12, abs=0)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("c1_f"),
    lambda data: data.update(icp_a=data["icp_a"][:15]),
    lambda data: data.update(r_ohm="ten k"),
    lambda data: data.update(vctrl_v=[0.9, 0.3]),
    lambda data: data.update(band_hz={"8": [4e9]}),
    lambda data: data.update(band_hz={"eight": data["band_hz"]["8"]}),
    lambda data: data.update(vlow_v=1.5, vhigh_v=0.3),
    lambda data: data.update(spare=1),
])
def test_bad_parameters_fail(plan, tmp_path, change):
    data = plan.to_dict()
    change(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        LoopParams.from_json(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "vdd": 1.8,')
    with pytest.raises(ParamsError):
        LoopParams.from_json(path)
    with pytest.raises(ParamsError):
        LoopParams.from_json(tmp_path / "absent.json")


# z-domain gain

def test_continuous_crossover_of_first_cut(plan):
    # exact crossover of Icp Kvco Z(s) / (N s) for 430 uA, 130 MHz/V, 10 k, 30 pF, 1.15 pF
    ideal = dataclasses.replace(plan, delay_s=0.0)
    bandwidth, margin = crossover(lambda f: continuous_gain(ideal, 430e-6, 130e6, f), 1e3, 1e9)
    assert bandwidth == pytest.approx(2.683e6, rel=2e-3, abs=0)
    assert margin == pytest.approx(68.24, rel=2e-3, abs=0)


def test_sampled_gain_tends_to_continuous(plan):
    ideal = dataclasses.replace(plan, delay_s=0.0)
    sampled = crossover(lambda f: open_loop_gain(ideal, 100e9, 430e-6, 130e6, f), 1e3, 1e9)
    continuous = crossover(lambda f: continuous_gain(ideal, 430e-6, 130e6, f), 1e3, 1e9)
    assert sampled[0] == pytest.approx(continuous[0], rel=1e-4, abs=0)
    assert sampled[1] == pytest.approx(continuous[1], rel=1e-4, abs=0)


def test_closed_form_is_transform_of_samples(plan):
    samples = gain_samples(plan, 125e6, 430e-6, 130e6, 200000)
    frequency = np.array([0.3e6, 2.7e6, 20e6])
    w = np.exp(-2j * np.pi * frequency / 125e6)
    # the ramp does not converge on the unit circle, so both sides are taken just inside it
    radius = 0.9999
    powers = (radius * w)[:, None] ** np.arange(1, samples.size + 1)[None, :]
    summed = powers @ samples
    closed = open_loop_gain(plan, 125e6, 430e-6, 130e6, frequency * 1.0)
    closed_inside = open_loop_gain(plan, 125e6, 430e-6, 130e6,
                                   frequency + 1j * np.log(radius) * 125e6 / (2 * np.pi))
    assert np.allclose(summed, closed_inside, rtol=1e-4)
    assert np.allclose(np.abs(closed), np.abs(closed_inside), rtol=1e-2)


def test_delay_costs_margin(plan):
    fast = open_loop(dataclasses.replace(plan, delay_s=0.0), 125e6, 8, 8, 0.9)
    slow = open_loop(dataclasses.replace(plan, delay_s=2e-9), 125e6, 8, 8, 0.9)
    # a delay shorter than a period costs less margin in the sampled loop than exp(-s T)
    assert 0.5 * 360 * fast[0] * 2e-9 < fast[1] - slow[1] < 360 * fast[0] * 2e-9
    assert slow[0] == pytest.approx(fast[0], rel=0.05, abs=0)


def test_bandwidth_follows_pump_current(plan):
    low = open_loop(plan, 125e6, 8, 0, 0.9)[0]
    high = open_loop(plan, 125e6, 8, 15, 0.9)[0]
    assert high / low == pytest.approx(plan.icp_a[15] / plan.icp_a[0], rel=0.15, abs=0)
    assert high > low


def test_no_crossover_fails(plan):
    with pytest.raises(LoopError):
        crossover(lambda f: 1e-3 / (f / 1e3), 1e3, 1e6)
    with pytest.raises(LoopError):
        open_loop(plan, 0.0, 8, 8, 0.9)


# time-domain loop

def test_step_response_matches_sampled_recursion(plan):
    vctrl = lock_point(plan)
    count = 60
    error = step_response(plan, 125e6, 8, 8, vctrl, 20e-12, count)
    gain = gain_samples(plan, 125e6, plan.icp_a[8], plan.kvco(8, vctrl), count)
    expected = np.zeros(count)
    for n in range(count):
        expected[n] = 20e-12 - sum(gain[n - k - 1] * expected[k] for k in range(n))
    assert error[0] == pytest.approx(20e-12, rel=1e-9, abs=0)
    assert np.max(np.abs(error - expected)) < 0.01 * 20e-12


@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_decays_either_way(plan, sign):
    error = step_response(plan, 125e6, 8, 8, lock_point(plan), sign * 100e-12, 200)
    assert sign * error[1] < sign * error[0]
    assert abs(error[-1]) < 1e-12


@pytest.mark.parametrize("offset", [-0.05, 0.05])
def test_frequency_offset_removed(plan, offset):
    target = lock_point(plan)
    loop = Loop(plan, 125e6, 8, 8, target + offset)
    errors = []
    for _ in range(400):
        loop.period()
        errors.append(loop.phase_error_s)
    # a slow oscillator makes fb late first (positive error), a fast one early
    assert np.sign(errors[3]) == -np.sign(offset)
    assert loop.vctrl == pytest.approx(target, abs=2e-4, rel=1e-6)
    assert abs(errors[-1]) < 1e-12


def test_mismatch_offset_sign(plan):
    # down 10% stronger: up must conduct longer, so fb lags by overlap * (down / up - 1)
    params = dataclasses.replace(plan, mismatch=0.1)
    loop = Loop(params, 125e6, 8, 8, lock_point(params))
    for _ in range(600):
        loop.period()
    assert loop.phase_error_s == pytest.approx(params.overlap_s * (1.05 / 0.95 - 1), rel=0.02, abs=0)


def test_no_edges_with_oscillator_off(plan):
    loop = Loop(plan, 125e6, 8, 8, 0.9)
    loop.vco_on = False
    start = loop.vctrl
    for _ in range(5):
        assert loop.period() == []
    assert loop.vctrl > start + 0.1


def test_four_edges_a_period_at_a_quarter_ratio(plan):
    params = dataclasses.replace(plan, ratio=8)
    loop = Loop(params, 125e6, 8, 8, lock_point(plan))
    loop.pump_on = False
    edges = loop.period()
    assert len(edges) == 4
    assert np.diff(edges) == pytest.approx([8 / 4e9] * 3, rel=1e-6, abs=0)


def test_hold_settles_to_half_supply(plan):
    loop = Loop(plan, 125e6, 8, 8, 0.2)
    loop.hold = True
    cycles = int(round(plan.hold_tau_s * 125e6))
    for _ in range(cycles):
        loop.period()
    assert loop.vctrl == pytest.approx(0.9 - 0.7 * np.exp(-cycles / 125e6 / plan.hold_tau_s), rel=1e-3, abs=0)
    assert not loop.vlow and not loop.vhigh


def test_vmon_flags(plan):
    assert Loop(plan, 125e6, 8, 8, 0.2).vlow
    assert Loop(plan, 125e6, 8, 8, 1.6).vhigh


# trim table

def test_trim_table_is_flat_for_equal_gain(plan):
    assert trim_table(plan, 125e6) == [9] * 16


@pytest.mark.parametrize("steep", [0, 15])
def test_trim_table_lowers_the_steep_band(plan, steep):
    bands = dict(plan.band_hz)
    centre = plan.frequency(steep, 0.9)
    bands[steep] = [centre + 2 * 130e6 * (v - 0.9) for v in plan.vctrl_v]
    params = dataclasses.replace(plan, band_hz=bands)
    table = trim_table(params, params.frequency(steep, 0.9) / 32)
    other = 15 - steep
    assert table[steep] < table[other]


def test_offset_moves_the_lock_point(plan):
    target = lock_point(plan)
    loop = Loop(plan, 125e6, 8, 8, target)
    loop.offset_hz = 13e6
    for _ in range(400):
        loop.period()
    assert loop.vctrl == pytest.approx(target - 13e6 / 130e6, abs=2e-4, rel=1e-6)


def test_period_edges_inside_the_period(plan):
    loop = Loop(plan, 125e6, 8, 8, lock_point(plan) + 0.02)
    for _ in range(50):
        edges = loop.period()
        assert all(0 <= edge < 8e-9 for edge in edges)


# bank fit

def lc_bank(band, vctrl):
    # 2 nH, 0.62 pF fixed, 13 fF a band, and a varactor of 0.12 pF swing with a tanh law
    capacitance = 0.62e-12 + 13e-15 * band + 0.06e-12 * (1 - np.tanh((np.asarray(vctrl) - 0.9) / 0.4))
    return 1 / (2 * np.pi * np.sqrt(2e-9 * capacitance))


def test_bank_fit_predicts_other_bands():
    levels = np.linspace(0.3, 1.5, 7)
    curves = bank_fit([3, 12], [lc_bank(3, levels), lc_bank(12, levels)], levels, 16)
    for band in (0, 8, 15):
        truth = lc_bank(band, levels)
        step = lc_bank(band, 0.9) - lc_bank(band + 1, 0.9)
        assert np.max(np.abs(curves[band] - truth)) < 0.1 * step
    assert curves[0][3] > curves[15][3]


@pytest.mark.parametrize("bands, rows", [([3], 1), ([12, 3], 2), ([3, 12], 1)])
def test_bank_fit_rejects_bad_input(bands, rows):
    levels = np.linspace(0.3, 1.5, 7)
    curves = [lc_bank(band, levels) for band in (3, 12)][:rows]
    with pytest.raises(ParamsError):
        bank_fit(bands, curves, levels, 16)


def test_common_table_sits_between_corners(plan):
    slow = dataclasses.replace(plan, gain_a=[[value * 0.8 for value in row] for row in plan.gain_a])
    fast = dataclasses.replace(plan, gain_a=[[value * 1.25 for value in row] for row in plan.gain_a])
    low, high = trim_table(fast, 125e6)[8], trim_table(slow, 125e6)[8]
    both = common_table([slow, fast], 125e6)[8]
    assert low < both < high
    assert common_table([fast, slow], 125e6)[8] == both


def test_c2_by_vctrl_sets_margin(plan, tmp_path):
    light = dataclasses.replace(plan, c2_vctrl_v=[0.3, 1.5], c2_by_vctrl_f=[1.0e-12, 1.0e-12])
    heavy = dataclasses.replace(plan, c2_vctrl_v=[0.3, 1.5], c2_by_vctrl_f=[2.0e-12, 2.0e-12])
    assert open_loop(heavy, 125e6, 8, 8, 0.9)[1] < open_loop(light, 125e6, 8, 8, 0.9)[1]
    sloped = dataclasses.replace(plan, c2_vctrl_v=[0.3, 1.5], c2_by_vctrl_f=[2.0e-12, 1.0e-12])
    assert sloped.c2_at(0.9) == pytest.approx(1.5e-12, rel=1e-9, abs=0)
    assert sloped.c2_at(0.0) == pytest.approx(2.0e-12, rel=1e-9, abs=0)
    path = tmp_path / "sloped.json"
    sloped.to_json(path)
    assert LoopParams.from_json(path).c2_at(1.2) == pytest.approx(sloped.c2_at(1.2), rel=1e-12, abs=0)
    with pytest.raises(ParamsError):
        dataclasses.replace(plan, c2_vctrl_v=[1.5, 0.3], c2_by_vctrl_f=[1e-12, 1e-12])


def test_vnear_trips_inside_the_window(plan):
    inner = dataclasses.replace(plan, vnear_low_v=0.45, vnear_high_v=1.35)
    assert inner.vnear_low_v == pytest.approx(0.45, rel=1e-12, abs=0)
    for low, high in ((0.30, 1.35), (0.45, None), (1.35, 0.45)):
        with pytest.raises(ParamsError):
            dataclasses.replace(plan, vnear_low_v=low, vnear_high_v=high)


def test_stopped_reference_pumps_down_while_fb_runs(plan):
    loop = Loop(plan, 125e6, 8, 8, lock_point(plan))
    for _ in range(50):
        loop.period()
    start = loop.vctrl
    counts = [len(loop.period(reference=False)) for _ in range(40)]
    # only down pulses are left, so vctrl falls to ground and the oscillator slows but keeps running
    assert loop.vctrl < start - 0.3
    assert 0.7 * len(counts) < sum(counts) < len(counts)
    assert sum(counts[-10:]) >= 7
