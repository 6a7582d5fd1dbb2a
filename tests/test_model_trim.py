from pathlib import Path

import pytest

from model.loop import REFERENCES_HZ, common_table
from model.netlists import digest
from model.params import LoopParams
from model.trim import TRIM_TABLE

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss", "ff")


def fit(corner):
    return LoopParams.from_json(CASES / f"loop_params_{corner}.json")


def test_trim_table_is_the_common_fit():
    assert TRIM_TABLE == common_table([fit(corner) for corner in CORNERS], REFERENCES_HZ)


def test_trim_table_is_the_same_in_either_order():
    assert common_table([fit(corner) for corner in CORNERS[::-1]], REFERENCES_HZ) == TRIM_TABLE


@pytest.mark.parametrize("corner", CORNERS)
def test_fit_comes_from_these_netlists(corner):
    params = fit(corner)
    assert params.corner == corner
    assert params.netlist_sha256 == digest(), (
        f"tests/cases/loop_params_{corner}.json was fitted on other netlists; run make fits")
    assert params.gain_vctrl_v and "make fits" in params.source


def test_digest_follows_a_netlist(tmp_path):
    for folder, name, text in (("spice", "a.sp", "* a\n"), ("spice", "b.sp", "* b\n"), ("layout", "tank.py", "")):
        (tmp_path / folder).mkdir(exist_ok=True)
        (tmp_path / folder / name).write_text(text)
    before = digest(tmp_path)
    (tmp_path / "spice" / "b.sp").write_text("* b changed\n")
    assert digest(tmp_path) != before
    (tmp_path / "layout" / "tank.py").unlink()
    with pytest.raises(FileNotFoundError):
        digest(tmp_path)
