import pytest

from model.params import LoopParams
from tb import variants

PLAN = LoopParams.plan()
STEP = 650e6 / 15


def test_step_of_the_plan():
    assert variants.step_hz(PLAN, 0) == pytest.approx(STEP, rel=1e-9, abs=0)
    assert variants.step_hz(PLAN, 15) == pytest.approx(STEP, rel=1e-9, abs=0)


def test_band0_end_places_the_target_above_its_hold_point():
    moved = variants.end_reach(PLAN, 128.1e6, 0, 1.2)
    assert 32 * 128.1e6 - variants.hold_hz(moved, 0) == pytest.approx(1.2 * STEP, rel=1e-6, abs=0)


def test_band15_end_places_the_target_below_its_hold_point():
    moved = variants.end_reach(PLAN, 121.9e6, 15, 1.2)
    assert variants.hold_hz(moved, 15) - 32 * 121.9e6 == pytest.approx(1.2 * STEP, rel=1e-6, abs=0)


def test_beyond_reach_is_past_the_trip_in_the_outward_direction():
    high = variants.beyond_reach(PLAN, 128.1e6, 0, 0.3)
    assert 32 * 128.1e6 - high.frequency(0, high.vhigh_v) == pytest.approx(0.3 * STEP, rel=1e-6, abs=0)
    low = variants.beyond_reach(PLAN, 121.9e6, 15, 0.3)
    assert low.frequency(15, low.vlow_v) - 32 * 121.9e6 == pytest.approx(0.3 * STEP, rel=1e-6, abs=0)


def test_placed_below_moves_only_the_lower_bands_a_further_step():
    moved = variants.placed_below(PLAN, 121.9e6, 10, 0.9)
    assert variants.hold_hz(moved, 10) - 32 * 121.9e6 == pytest.approx(0.9 * STEP, rel=1e-6, abs=0)
    assert variants.hold_hz(moved, 9) - variants.hold_hz(moved, 10) == pytest.approx(STEP, rel=1e-6, abs=0)
    assert variants.hold_hz(moved, 10) - variants.hold_hz(moved, 11) == pytest.approx(2 * STEP, rel=1e-6, abs=0)


def test_moved_leaves_the_original_alone():
    variants.moved(PLAN, 17e6)
    assert variants.hold_hz(PLAN, 0) == pytest.approx(4.35e9, rel=1e-12, abs=0)


@pytest.mark.parametrize("band", [1, 8, 14])
def test_only_the_ends_have_an_outward_direction(band):
    with pytest.raises(ValueError):
        variants.end_reach(PLAN, 125e6, band, 1.2)


def test_search_band_is_the_lowest_hold_at_or_above_the_target():
    # the plan holds band 6 at 4.09 GHz and band 7 at 4.0467 GHz
    assert variants.search_band(PLAN, 4.06e9 / 32) == 6
    assert variants.search_band(PLAN, 4.04e9 / 32) == 7


def test_search_band_stays_inside_the_bank():
    assert variants.search_band(PLAN, 4.5e9 / 32) == 0
    assert variants.search_band(PLAN, 3.5e9 / 32) == 14


def test_past_low_rail_places_the_target_beyond_the_rail_and_the_next_band_below_it():
    moved = variants.past_low_rail(PLAN, 125e6, 6, 0.2, 1.0)
    target = 32 * 125e6
    assert moved.frequency(6, 0.0) - target == pytest.approx(0.2 * STEP, rel=1e-6, abs=0)
    assert target - variants.hold_hz(moved, 7) == pytest.approx(1.0 * STEP, rel=1e-6, abs=0)
    assert variants.hold_hz(moved, 7) - variants.hold_hz(moved, 8) == pytest.approx(STEP, rel=1e-6, abs=0)
    assert variants.hold_hz(moved, 5) - variants.hold_hz(moved, 6) == pytest.approx(STEP, rel=1e-6, abs=0)


def test_past_high_rail_places_the_target_beyond_the_rail_and_the_next_band_above_it():
    moved = variants.past_high_rail(PLAN, 125e6, 6, 0.2, 1.0)
    target = 32 * 125e6
    assert target - moved.frequency(6, PLAN.vdd) == pytest.approx(0.2 * STEP, rel=1e-6, abs=0)
    assert variants.hold_hz(moved, 5) - target == pytest.approx(1.0 * STEP, rel=1e-6, abs=0)
    assert variants.hold_hz(moved, 4) - variants.hold_hz(moved, 5) == pytest.approx(STEP, rel=1e-6, abs=0)
    assert variants.hold_hz(moved, 6) - variants.hold_hz(moved, 7) == pytest.approx(STEP, rel=1e-6, abs=0)


@pytest.mark.parametrize("function, band", [(variants.past_low_rail, 15), (variants.past_high_rail, 0)])
def test_a_retry_needs_a_band_beyond_the_first(function, band):
    with pytest.raises(ValueError):
        function(PLAN, 125e6, band, 0.2, 1.0)
