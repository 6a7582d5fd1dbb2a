import pytest

from bench import osc

LEVELS = [0.3, 0.6, 0.9, 1.2]


def level_orders(segments):
    orders = {}
    for _, _, band, level, _ in segments:
        orders.setdefault(band, []).append(level)
    return orders


@pytest.mark.parametrize("per_deck", [osc.BANDS_PER_DECK, 5, 3])
def test_split_decks_keep_each_band_level_order(monkeypatch, per_deck):
    monkeypatch.setattr(osc, "BANDS_PER_DECK", per_deck)
    whole, _ = osc.schedule(list(range(osc.BANDS)), LEVELS)
    split = {}
    for bands in osc.sweep_decks():
        segments, _ = osc.schedule(bands, LEVELS)
        split |= level_orders(segments)
    assert split == level_orders(whole)
    assert split[4] == LEVELS
    assert split[5] == LEVELS[::-1]


def test_odd_first_band_starts_downwards():
    segments, _ = osc.schedule([3, 4], LEVELS)
    assert [(band, level) for _, _, band, level, _ in segments] == (
        [(3, level) for level in LEVELS[::-1]] + [(4, level) for level in LEVELS])


def test_deck_timing():
    segments, stop = osc.schedule([8, 9], LEVELS)
    first, second = segments[0], segments[1]
    assert first[0] == pytest.approx(osc.START_NS, rel=1e-12, abs=0)
    assert first[4] - first[0] == pytest.approx(osc.LEVEL_SETTLE_NS + osc.BAND_SETTLE_NS, rel=1e-12, abs=0)
    assert second[4] - second[0] == pytest.approx(osc.LEVEL_SETTLE_NS, rel=1e-12, abs=0)
    band_change = segments[len(LEVELS)]
    assert band_change[4] - band_change[0] == pytest.approx(osc.LEVEL_SETTLE_NS + osc.BAND_SETTLE_NS,
                                                            rel=1e-12, abs=0)
    for previous, following in zip(segments[:-1], segments[1:]):
        assert following[0] == pytest.approx(previous[1], rel=1e-12, abs=0)
        assert following[1] - following[4] == pytest.approx(osc.LEVEL_MEASURE_NS, rel=1e-12, abs=0)
    assert stop == pytest.approx(segments[-1][1], rel=1e-12, abs=0)
    assert stop - osc.START_NS == pytest.approx(
        2 * (osc.BAND_SETTLE_NS + len(LEVELS) * (osc.LEVEL_SETTLE_NS + osc.LEVEL_MEASURE_NS)), rel=1e-12, abs=0)


def test_decks_cover_every_band_once_in_order():
    decks = osc.sweep_decks()
    assert [band for bands in decks for band in bands] == list(range(osc.BANDS))
    assert [bands[0] for bands in decks] == [0, 8]


def test_uneven_decks_end_at_the_last_band(monkeypatch):
    monkeypatch.setattr(osc, "BANDS_PER_DECK", 5)
    assert osc.sweep_decks() == [[0, 1, 2, 3, 4], [5, 6, 7, 8, 9], [10, 11, 12, 13, 14], [15]]
