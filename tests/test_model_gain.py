import dataclasses
import json

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import lock_gain
from model.loop import evaluate_cases, step_response
from model.params import LoopParams, ParamsError
from model.pump import gain_table, stand_in_params
from model.zdomain import gain_samples, open_loop


@pytest.fixture
def plan():
    return LoopParams.plan()


def curve(slope, offset, far=4.0):
    """A pump curve through zero at offset with the given slope there, and steeper knees either side."""
    errors = offset + np.array([-60e-12, -20e-12, 0.0, 20e-12, 60e-12, 150e-12])
    charges = slope * np.array([-20e-12 - far * 40e-12, -20e-12, 0.0, 20e-12, 20e-12 + far * 40e-12,
                                20e-12 + far * 130e-12])
    return errors, charges


def with_gain(params, table):
    return dataclasses.replace(params, **table)


# lock offset and slope of a curve

def test_lock_gain_known_answer():
    errors, charges = curve(700e-6, 12e-12)
    offset, slope = lock_gain(errors, charges)
    assert offset == pytest.approx(12e-12, rel=1e-9, abs=0)
    assert slope == pytest.approx(700e-6, rel=1e-9, abs=0)


def test_lock_gain_between_points():
    # zero crossing inside a segment: -1 fC at 5 ps, 11 fC at 20 ps
    offset, slope = lock_gain([-10e-12, 5e-12, 20e-12], [-9e-15, -1e-15, 11e-15])
    assert slope == pytest.approx(12e-15 / 15e-12, rel=1e-9, abs=0)
    assert offset == pytest.approx(5e-12 + 1e-15 / slope, rel=1e-9, abs=0)


def test_lock_gain_any_order():
    errors, charges = curve(500e-6, -7e-12)
    order = np.arange(errors.size)[::-1]
    assert lock_gain(errors[order], charges[order]) == pytest.approx(lock_gain(errors, charges), rel=1e-12, abs=0)


@pytest.mark.parametrize("errors, charges", [
    ([0.0, 10e-12, 20e-12], [1e-15, 2e-15, 3e-15]),
    ([0.0, 10e-12, 20e-12], [-1e-15, 2e-15, 1e-15]),
    ([0.0, 10e-12], [-1e-15, 1e-15]),
    ([0.0, 10e-12, np.nan], [-1e-15, 1e-15, 2e-15]),
])
def test_lock_gain_bad_curve_fails(errors, charges):
    with pytest.raises(MeasureError):
        lock_gain(errors, charges)


# gain table

def table_of(points, codes, gains, offset=10e-12):
    """gain_table from straight curves with gains[vctrl index][trim index]."""
    curves = {}
    for row, vctrl in enumerate(points):
        for column, trim in enumerate(codes):
            errors, charges = curve(gains[row][column], offset)
            curves[(vctrl, trim)] = (errors, charges, f"curve_{vctrl:.1f}_t{trim}")
    return gain_table(curves)


def test_gain_interpolates_in_vctrl_and_trim(plan):
    params = with_gain(plan, table_of([0.4, 0.9, 1.4], [4, 12], [[600e-6, 900e-6], [700e-6, 1000e-6],
                                                                 [500e-6, 800e-6]]))
    assert params.gain(4, 0.9) == pytest.approx(700e-6, rel=1e-9, abs=0)
    assert params.gain(12, 0.65) == pytest.approx(950e-6, rel=1e-9, abs=0)
    # trim 8 lies half way from code 4 to code 12 in static current in the plan's 5 % steps
    assert params.gain(8, 0.9) == pytest.approx(850e-6, rel=1e-9, abs=0)
    weight = (plan.icp_a[6] - plan.icp_a[4]) / (plan.icp_a[12] - plan.icp_a[4])
    assert params.gain(6, 1.4) == pytest.approx(500e-6 + weight * 300e-6, rel=1e-9, abs=0)
    # held at the end points in vctrl, and scaled by the static current beyond the codes
    assert params.gain(4, 0.1) == pytest.approx(600e-6, rel=1e-9, abs=0)
    assert params.gain(12, 1.7) == pytest.approx(800e-6, rel=1e-9, abs=0)
    assert params.gain(15, 0.9) == pytest.approx(1000e-6 * plan.icp_a[15] / plan.icp_a[12], rel=1e-9, abs=0)
    assert params.gain(0, 0.9) == pytest.approx(700e-6 * plan.icp_a[0] / plan.icp_a[4], rel=1e-9, abs=0)
    assert params.gain_offset_s[1][0] == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert params.gain_runs[2][1] == "curve_1.4_t12"


def test_gain_table_in_any_order(plan):
    forward = table_of([0.4, 1.4], [3, 9], [[600e-6, 900e-6], [500e-6, 800e-6]])
    backward = table_of([1.4, 0.4], [9, 3], [[800e-6, 500e-6], [900e-6, 600e-6]])
    assert forward == backward
    params = with_gain(plan, backward)
    assert params.gain(3, 1.4) == pytest.approx(500e-6, rel=1e-9, abs=0)
    assert params.gain(9, 0.4) == pytest.approx(900e-6, rel=1e-9, abs=0)


def test_one_code_follows_static_current(plan):
    params = with_gain(plan, table_of([0.9], [8], [[720e-6]]))
    assert params.gain(8, 0.3) == pytest.approx(720e-6, rel=1e-9, abs=0)
    assert params.gain(10, 0.9) == pytest.approx(720e-6 * plan.icp_a[10] / plan.icp_a[8], rel=1e-9, abs=0)


def test_plan_gain_is_static_current(plan):
    for trim in (0, 5, 8, 15):
        assert plan.gain(trim, 0.6) == pytest.approx(plan.icp_a[trim], rel=1e-9, abs=0)
    assert "plan" in plan.gain_runs[0][0]


def test_missing_curve_fails():
    errors, charges = curve(700e-6, 0.0)
    with pytest.raises(ParamsError):
        gain_table({(0.4, 3): (errors, charges, "a"), (0.4, 9): (errors, charges, "b"),
                    (1.4, 3): (errors, charges, "c")})
    with pytest.raises(ParamsError):
        gain_table({})


def test_gain_table_round_trip(plan, tmp_path):
    params = with_gain(plan, table_of([0.4, 1.4], [3, 9], [[600e-6, 900e-6], [500e-6, 800e-6]]))
    path = tmp_path / "loop_params.json"
    params.to_json(path)
    again = LoopParams.from_json(path)
    assert again == params
    assert again.gain(6, 0.9) == pytest.approx(params.gain(6, 0.9), rel=1e-12, abs=0)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("gain_a"),
    lambda data: data.update(gain_a=[[600e-6, 900e-6]]),
    lambda data: data.update(gain_a=[[600e-6, -900e-6], [500e-6, 800e-6]]),
    lambda data: data.update(gain_a=[[600e-6, "fast"], [500e-6, 800e-6]]),
    lambda data: data.update(gain_offset_s=[[0.0, 0.0], [0.0, float("nan")]]),
    lambda data: data.update(gain_trim=[9, 3]),
    lambda data: data.update(gain_trim=[3, 16]),
    lambda data: data.update(gain_trim=[3.0, 9]),
    lambda data: data.update(gain_vctrl_v=[1.4, 0.4]),
    lambda data: data.update(gain_runs=[["a", "b"], ["c"]]),
    lambda data: data.update(netlist_sha256="abc"),
])
def test_bad_gain_table_fails(plan, tmp_path, change):
    data = with_gain(plan, table_of([0.4, 1.4], [3, 9], [[600e-6, 900e-6], [500e-6, 800e-6]])).to_dict()
    change(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        LoopParams.from_json(path)


def test_no_gain_table_fails(plan):
    bare = dataclasses.replace(plan, gain_vctrl_v=[], gain_trim=[], gain_a=[], gain_offset_s=[], gain_runs=[])
    with pytest.raises(ParamsError):
        bare.gain(8, 0.9)
    with pytest.raises(ParamsError):
        open_loop(bare, 125e6, 8, 8, 0.9)


# the loop takes the gain

def test_doubled_slope_doubles_crossover(plan):
    # zero at 1.6 kHz and pole at 1.6 GHz, so the crossover of about 0.5 MHz is set by r alone:
    # gain x kvco x r / (2 pi ratio)
    wide = dataclasses.replace(plan, r_ohm=10e3, c1_f=10e-9, c2_f=10e-15, c2_vctrl_v=[], c2_by_vctrl_f=[],
                               delay_s=0.0, band_hz={8: [4.0e9 + 100e6 * (v - 0.9) for v in plan.vctrl_v]})
    single = with_gain(wide, table_of([0.9], [8], [[100e-6]]))
    double = with_gain(wide, table_of([0.9], [8], [[200e-6]]))
    first, _ = open_loop(single, 125e6, 8, 8, 0.9)
    second, _ = open_loop(double, 125e6, 8, 8, 0.9)
    assert first == pytest.approx(100e-6 * 100e6 * 10e3 / (2 * np.pi * 32), rel=2e-3, abs=0)
    assert second / first == pytest.approx(2.0, rel=1e-3, abs=0)


def test_step_response_takes_the_gain(plan):
    vctrl = plan.lock_vctrl(8, 32 * 125e6)
    params = with_gain(plan, table_of([0.5, 1.3], [8], [[2 * plan.icp_a[8]], [2 * plan.icp_a[8]]]))
    count = 40
    error = step_response(params, 125e6, 8, 8, vctrl, 20e-12, count)
    gain = gain_samples(params, 125e6, 2 * plan.icp_a[8], params.kvco(8, vctrl), count)
    expected = np.zeros(count)
    for n in range(count):
        expected[n] = 20e-12 - sum(gain[n - k - 1] * expected[k] for k in range(n))
    assert np.max(np.abs(error - expected)) < 0.01 * 20e-12
    # with the static current the same step is corrected more slowly
    assert abs(step_response(plan, 125e6, 8, 8, vctrl, 20e-12, count)[3]) > abs(error[3])


def test_evaluate_cases_carry_the_gain(plan):
    params = with_gain(plan, table_of([0.5, 1.3], [6, 10], [[500e-6, 700e-6], [900e-6, 1100e-6]]))
    cases = evaluate_cases(params, [6] * 8 + [10] * 8)
    assert {tuple(sorted(case)) for case in cases} == {("band", "bandwidth", "fref", "gain", "kvco", "margin",
                                                       "trim", "vctrl")}
    for case in cases:
        assert case["trim"] == (6 if case["band"] < 8 else 10)
        assert case["gain"] == pytest.approx(params.gain(case["trim"], case["vctrl"]), rel=1e-12, abs=0)
        assert case["bandwidth"] == pytest.approx(open_loop(params, case["fref"], case["band"], case["trim"],
                                                            case["vctrl"])[0], rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        evaluate_cases(params, [8] * 15)


# the agreement run's model

def test_stand_in_takes_the_curve_slope():
    levels = [0.4, 0.6, 1.2, 1.4]
    curves = {5: [3.95e9, 3.98e9, 4.05e9, 4.06e9], 6: [3.91e9, 3.94e9, 4.01e9, 4.02e9]}
    up, down = np.full(16, 420e-6), np.full(16, 440e-6)
    errors, charges = curve(740e-6, 8e-12)
    params = stand_in_params("tt", 1.8, levels, curves, up, down, 8, (10e3, 37.5e-12, 0.37e-12), (0.35, 1.45),
                             0.85e-9, 0.4e-6, 0.8e-12, 0.12e-9, 0.83, (errors, charges))
    assert params.gain(8, 0.83) == pytest.approx(740e-6, rel=1e-9, abs=0)
    assert params.gain_offset_s[0][0] == pytest.approx(8e-12, rel=1e-9, abs=0)
    assert params.c2_f == pytest.approx(1.17e-12, rel=1e-9, abs=0)
    assert params.mismatch == pytest.approx(20 / 430, rel=1e-9, abs=0)
    assert params.frequency(6, 1.2) == pytest.approx(4.01e9, rel=1e-7, abs=0)


# curve points of the model bench

def test_bracket_codes_of_the_applied_table():
    from bench.model import bracket_codes
    table = [3, 9, 5, 5, 12, 15] + [0] * 10
    assert bracket_codes(table, {1, 2, 3}) == [5, 9]
    assert bracket_codes(table, {3, 2, 1}) == [5, 9]
    assert bracket_codes(table, {2, 3}) == [5, 6]
    assert bracket_codes(table, {5}) == [14, 15]
    with pytest.raises(ValueError):
        bracket_codes(table, set())


def test_gain_runs_name_the_curves_used(plan):
    from bench.model import gain_runs
    params = with_gain(plan, table_of([0.4, 0.9, 1.4], [4, 12], [[600e-6, 900e-6], [700e-6, 1000e-6],
                                                                 [500e-6, 800e-6]]))
    assert gain_runs(params, 12, 0.9) == ["curve_0.9_t12"]
    assert gain_runs(params, 8, 1.1) == ["curve_0.9_t4", "curve_0.9_t12", "curve_1.4_t4", "curve_1.4_t12"]
    assert gain_runs(params, 15, 0.2) == ["curve_0.4_t12"]
