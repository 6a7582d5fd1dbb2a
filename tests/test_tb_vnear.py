import dataclasses

import pytest

from model.params import LoopParams
from tb import vnear

PLAN = LoopParams.plan()


def test_plan_takes_its_vnear_trips_inside_its_vmon_trips():
    assert vnear.inner_window(PLAN) == pytest.approx((0.45, 1.35), rel=1e-9, abs=0)


def test_inner_window_follows_each_vmon_trip_on_its_own_side():
    moved = dataclasses.replace(PLAN, vlow_v=0.40, vhigh_v=1.40)
    assert vnear.inner_window(moved) == pytest.approx((0.50, 1.30), rel=1e-9, abs=0)


def test_inner_window_of_a_set_with_its_own_trips():
    fitted = dataclasses.replace(PLAN, corner="ss", vnear_low_v=0.43, vnear_high_v=1.27)
    assert vnear.inner_window(fitted) == pytest.approx((0.43, 1.27), rel=1e-9, abs=0)


def test_committed_fits_carry_their_own_trips():
    from pathlib import Path

    for corner in ("tt", "ss", "ff"):
        params = LoopParams.from_json(Path(__file__).parent / "cases" / f"loop_params_{corner}.json")
        low, high = vnear.inner_window(params)
        assert (low, high) == (params.vnear_low_v, params.vnear_high_v)
        assert params.vlow_v < low < high < params.vhigh_v
