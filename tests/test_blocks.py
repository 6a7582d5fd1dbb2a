import pytest

from bench import blocks


def test_tuning_schedule_rising_bands_serpentine():
    segments = blocks.tuning_schedule([4, 3], [0.4, 0.9, 1.4])
    points = [(band, level) for band, level, _, _, _ in segments]
    assert points == [(3, 0.4), (3, 0.9), (3, 1.4), (4, 1.4), (4, 0.9), (4, 0.4)]
    assert segments[0][3] == pytest.approx(blocks.START_NS, rel=1e-12, abs=0)
    assert segments[0][3] > blocks.START_CHECK_NS + blocks.MEASURE_NS
    band_change = segments[3]
    assert band_change[3] - band_change[2] == pytest.approx(blocks.LEVEL_SETTLE_NS + blocks.BAND_SETTLE_NS,
                                                            rel=1e-12, abs=0)
    for previous, following in zip(segments[:-1], segments[1:]):
        assert following[2] == pytest.approx(previous[4], rel=1e-12, abs=0)
        assert following[4] - following[3] == pytest.approx(blocks.MEASURE_NS, rel=1e-12, abs=0)


def test_code_sources_bit_order():
    lines = blocks.code_sources("tr", 9, 4, 1.8)
    assert lines == ["vtr0 tr0 0 1.8", "vtr1 tr1 0 0", "vtr2 tr2 0 0", "vtr3 tr3 0 1.8"]
    assert blocks.code_sources("d", 6, 4, 1.8)[1] == "vd1 d1 0 1.8"


def test_divider_presets_first_stage_states():
    nodes = blocks.divider_presets("xd", 1.8)
    assert nodes["xd.xcml.mp"] == pytest.approx(1.8, rel=1e-12, abs=0)
    assert nodes["xd.xcml.mn"] == pytest.approx(1.4, rel=1e-12, abs=0)
    assert nodes["xd.xdiv1.state"] == 0.0
    assert nodes["xd.xdiv4.state"] == pytest.approx(1.8, rel=1e-12, abs=0)
    assert nodes["xd.clk1g"] == pytest.approx(1.8, rel=1e-12, abs=0)
    assert "xd.fb" not in nodes


def test_tuning_rejects_bad_bands_before_simulating():
    class Corner:
        vdd = 1.8
    with pytest.raises(blocks.SimulationError):
        blocks.tuning(Corner(), [16], [0.9])
    with pytest.raises(blocks.SimulationError):
        blocks.tuning(Corner(), [8], [])
