import dataclasses
import json
from pathlib import Path

import pytest

from model.params import LoopParams
from tb import vnear

CASES = Path(__file__).parent / "cases"
PLAN = LoopParams.plan()
TRIPS = {"vmon_low_v": 0.35, "vnear_low_v": 0.44, "vnear_high_v": 1.33, "vmon_high_v": 1.45}


def write(tmp_path, data):
    path = tmp_path / "trips.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


# trips of the window bench

def test_committed_trips_give_the_window_bench_separations():
    corners, run = vnear.load()
    assert "window --corner" in run
    expected = {"tt": (0.101, 0.104), "ss": (0.096, 0.087), "ff": (0.107, 0.125)}
    for corner, (low, high) in expected.items():
        assert vnear.separations(corners[corner]) == pytest.approx((low, high), rel=1e-6, abs=0)


def test_inner_window_takes_each_side_inside_its_own_trip():
    corners = {"tt": dict(TRIPS), "ss": dict(TRIPS, vnear_low_v=0.38, vnear_high_v=1.25)}
    assert vnear.inner_window(PLAN, corners) == pytest.approx((0.44, 1.33), rel=1e-9, abs=0)
    slow = dataclasses.replace(PLAN, corner="ss")
    assert vnear.inner_window(slow, corners) == pytest.approx((0.38, 1.25), rel=1e-9, abs=0)
    # measured separations, not the measured trips, follow a set whose vmon trips differ
    moved = dataclasses.replace(slow, vlow_v=0.40, vhigh_v=1.40)
    assert vnear.inner_window(moved, corners) == pytest.approx((0.43, 1.20), rel=1e-9, abs=0)


def test_inner_window_of_a_set_with_its_own_trips():
    fitted = dataclasses.replace(PLAN, corner="ss", vnear_low_v=0.43, vnear_high_v=1.27)
    assert vnear.inner_window(fitted, None) == pytest.approx((0.43, 1.27), rel=1e-9, abs=0)
    assert vnear.inner_window(fitted, {"ss": dict(TRIPS)}) == pytest.approx((0.43, 1.27), rel=1e-9, abs=0)


@pytest.mark.parametrize("corners", [{"tt": dict(TRIPS)}, {}, None])
def test_inner_window_refuses_a_corner_without_trips(corners):
    with pytest.raises(vnear.TripsError):
        vnear.inner_window(dataclasses.replace(PLAN, corner="sf"), corners)


# agreement of a fitted set with the window bench

def test_fitted_sets_agree_with_the_window_bench():
    corners, _ = vnear.load()
    for corner in ("tt", "ss", "ff"):
        params = LoopParams.from_json(CASES / f"loop_params_{corner}.json")
        assert vnear.disagreement(params, corners) < vnear.AGREEMENT_V


@pytest.mark.parametrize("changes, gap", [
    (dict(vhigh_v=1.46), 0.010),
    (dict(vlow_v=0.345), 0.005),
    (dict(vlow_v=0.345, vhigh_v=1.46), 0.010),
    (dict(vlow_v=0.36, vhigh_v=1.455), 0.010),
    (dict(vnear_low_v=0.47), 0.030),
    (dict(vnear_high_v=1.31), 0.020),
])
def test_disagreement_is_the_largest_distance(changes, gap):
    params = dataclasses.replace(PLAN, **{"vnear_low_v": 0.44, "vnear_high_v": 1.33, **changes})
    assert vnear.disagreement(params, {"tt": dict(TRIPS)}) == pytest.approx(gap, rel=1e-6, abs=0)


def test_disagreement_of_a_set_without_vnear_trips_uses_vmon_alone():
    assert vnear.disagreement(PLAN, {"tt": dict(TRIPS, vnear_low_v=0.5)}) == pytest.approx(0.0, rel=0, abs=1e-12)


# garbled trip files

def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(vnear.TripsError):
        vnear.load(tmp_path / "no_such_trips.json")


@pytest.mark.parametrize("data", [
    "{not json",
    {"corners": {"tt": TRIPS}},
    {"run": "", "corners": {"tt": TRIPS}},
    {"run": "window bench", "corners": {}},
    {"run": "window bench", "corners": {"tt": {key: TRIPS[key] for key in list(TRIPS)[:3]}}},
    {"run": "window bench", "corners": {"tt": dict(TRIPS, vnear_mid_v=0.9)}},
    {"run": "window bench", "corners": {"tt": dict(TRIPS, vnear_low_v="0.44")}},
    {"run": "window bench", "corners": {"tt": dict(TRIPS, vnear_low_v=True)}},
    {"run": "window bench", "corners": {"tt": dict(TRIPS, vmon_high_v=None)}},
    {"run": "window bench", "corners": {"tt": dict(TRIPS, vnear_low_v=0.30)}},
    {"run": "window bench", "corners": {"tt": dict(TRIPS, vnear_high_v=0.40)}},
    {"run": "window bench", "corners": {"tt": dict(TRIPS, vmon_high_v=1.30)}},
])
def test_load_refuses_garbled_trips(tmp_path, data):
    with pytest.raises(vnear.TripsError):
        vnear.load(write(tmp_path, data))


# fitted sets taken by the logic bench

def test_logic_bench_takes_each_fitted_set():
    from tb.logic import fitted_set

    corners, _ = vnear.load()
    for corner in ("tt", "ss", "ff"):
        path, params = fitted_set(corner, corners)
        assert path.name == f"loop_params_{corner}.json"
        assert params.corner == corner


def test_logic_bench_refuses_a_set_off_the_window_bench():
    from tb.logic import CannotRun, fitted_set

    corners, _ = vnear.load()
    corners["tt"] = dict(corners["tt"], vmon_high_v=corners["tt"]["vmon_high_v"] + 0.01)
    with pytest.raises(CannotRun):
        fitted_set("tt", corners)


def test_logic_bench_refuses_a_missing_or_misnamed_set(tmp_path, monkeypatch):
    from tb import logic

    corners, _ = vnear.load()
    monkeypatch.setattr(logic, "CASES_DIR", tmp_path)
    with pytest.raises(logic.CannotRun):
        logic.fitted_set("tt", corners)
    (tmp_path / "loop_params_ss.json").write_text((CASES / "loop_params_tt.json").read_text())
    with pytest.raises(logic.CannotRun):
        logic.fitted_set("ss", corners)


def test_logic_bench_refuses_a_set_without_vnear_trips(tmp_path, monkeypatch):
    from tb import logic

    corners, _ = vnear.load()
    data = json.loads((CASES / "loop_params_tt.json").read_text())
    del data["vnear_low_v"], data["vnear_high_v"]
    (tmp_path / "loop_params_tt.json").write_text(json.dumps(data))
    monkeypatch.setattr(logic, "CASES_DIR", tmp_path)
    with pytest.raises(logic.CannotRun):
        logic.fitted_set("tt", corners)
