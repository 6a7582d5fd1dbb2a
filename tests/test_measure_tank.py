from pathlib import Path

import numpy as np
import pytest

from bench import noise
from measure import MeasureError
from measure.tank import Role, finger_sum, fingers, number, probe, read_cell, sum_lines
from bench.osc import CORE, TANK_ROLES

ROOT = Path(__file__).resolve().parent.parent

# The case was written by hand from the tank's schematic in the format that signoff gives an extracted
# netlist (fingers as devices named X0, X1, ... in shuffled order, drain and source exchanged on odd
# fingers, resistors in segments, Cw wiring capacitors, an Rfloat). Magic did not extract it.
EXTRACTED = ROOT / "tests" / "cases" / "tank_extracted.spice"
SCHEMATIC = ROOT / "spice" / "tank.sp"

NMOS_OUTP = Role("nfet_01v8", "outp", "gn1", "vss", "vss")


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_number_suffixes():
    assert number("5") == pytest.approx(5.0, rel=1e-12)
    assert number("2.5u") == pytest.approx(2.5e-6, rel=1e-12)
    assert number("1meg") == pytest.approx(1e6, rel=1e-12)
    assert number("3.2e-15") == pytest.approx(3.2e-15, rel=1e-12)
    assert number("w") is None


def test_extracted_case_header():
    cell = read_cell(EXTRACTED, "tank")
    assert cell.title == "tank, case in the extracted format"
    assert cell.ports[:4] == ["vdd", "vss", "outp", "outn"]
    assert cell.wiring == 65
    assert len(cell.devices) == 338


def test_core_fingers_known_count_and_width():
    cell = read_cell(EXTRACTED, "tank")
    found = fingers(cell, NMOS_OUTP)
    assert len(found) == 16
    assert sum(device.width for device in found) == pytest.approx(80.0, rel=1e-9)
    # half the fingers are written with drain and source exchanged
    assert sum(device.nodes[0] == "outp" for device in found) == 8
    found = fingers(cell, CORE["xmp2"])
    assert len(found) == 32
    assert sum(device.width for device in found) == pytest.approx(160.0, rel=1e-9)


def test_every_role_once_in_the_schematic_and_by_finger_once_extracted():
    schematic = read_cell(SCHEMATIC, "tank")
    extracted = read_cell(EXTRACTED, "tank")
    for roles in TANK_ROLES.values():
        for name, role in roles.items():
            drawn = fingers(schematic, role)
            assert [device.name for device in drawn] == [name]
            split = fingers(extracted, role)
            assert all(device.name.startswith("x") and device.name[1:].isdigit() for device in split)
            assert sum(device.width for device in split) == pytest.approx(drawn[0].width, rel=1e-9)


def test_finger_sum_known_total():
    cell = read_cell(EXTRACTED, "tank")
    found = fingers(cell, NMOS_OUTP)
    # each finger carries 0.25 mA, so the device carries 4 mA, not one finger's share nor twice it
    values = {f"{probe('xtank', device)}[id]": 0.25e-3 for device in found}
    assert finger_sum(values, found, "xtank", "id") == pytest.approx(4e-3, rel=1e-9)
    waves = {f"{probe('xtank', device)}[gm]": np.array([1e-3, 2e-3]) for device in found}
    assert finger_sum(waves, found, "xtank", "gm") == pytest.approx(np.array([16e-3, 32e-3]), rel=1e-9)


def test_finger_sum_missing_or_garbled_raises():
    cell = read_cell(EXTRACTED, "tank")
    found = fingers(cell, NMOS_OUTP)
    values = {f"{probe('xtank', device)}[id]": 1e-4 for device in found[1:]}
    with pytest.raises(MeasureError):
        finger_sum(values, found, "xtank", "id")
    values[f"{probe('xtank', found[0])}[id]"] = np.nan
    with pytest.raises(MeasureError):
        finger_sum(values, found, "xtank", "id")
    with pytest.raises(MeasureError):
        finger_sum(values, [], "xtank", "id")


def test_probe_name():
    cell = read_cell(SCHEMATIC, "tank")
    assert probe("xtank", fingers(cell, NMOS_OUTP)[0]) == "@m.xtank.xmn1.msky130_fd_pr__nfet_01v8"


def test_sum_lines():
    assert sum_lines("id_xmn1", ["a[id]", "b[id]", "c[id]"]) == [
        "let id_xmn1 = a[id]", "let id_xmn1 = id_xmn1 + b[id]", "let id_xmn1 = id_xmn1 + c[id]"]
    with pytest.raises(MeasureError):
        sum_lines("id_xmn1", [])


def test_pieces_of_a_resistive_net(tmp_path):
    path = write(tmp_path, ".subckt tank outp vss\nX0 outp__2 gn1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
                           "X1 vss gn1__4 outp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends tank\n")
    assert len(fingers(read_cell(path, "tank"), NMOS_OUTP)) == 2


def test_first_definition_and_continuation(tmp_path):
    path = write(tmp_path, "* first\n.subckt tank outp vss\nX0 outp gn1 vss vss sky130_fd_pr__nfet_01v8\n+ w=5 l=0.15\n"
                           ".ends tank\n.subckt tank outp vss\nX0 outp gn1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15\n"
                           ".ends tank\n")
    cell = read_cell(path, "tank")
    assert cell.title == "first"
    assert fingers(cell, NMOS_OUTP)[0].width == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("text", [
    ".subckt other outp vss\nX0 outp gn1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends other\n",
    ".subckt tank outp vss\nX0 outp gn1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n",
    ".subckt tank outp vss\nX0 outp gn1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends tank\n",
    ".subckt tank outp vss\nX0 outp gn1 vss vss sky130_fd_pr__nfet_01v8 w=five l=0.15\n.ends tank\n",
    ".subckt tank outp vss\nX0 outp gn1 vss vss sky130_fd_pr__nfet_01v8 l=0.15\n.ends tank\n",
    ".subckt tank outp vss\nX0 outp gn1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2\n.ends tank\n",
    ".subckt tank outp vss\nX0 w=5 l=0.15\n.ends tank\n",
    ".subckt tank outp vss\nCw0 outp vss 1e-15\n.ends tank\n",
    "+ w=5\n.subckt tank outp vss\n.ends tank\n",
])
def test_garbled_netlist_raises(tmp_path, text):
    with pytest.raises(MeasureError):
        read_cell(write(tmp_path, text), "tank")


def test_missing_netlist_or_role_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_cell(tmp_path / "none.spice", "tank")
    cell = read_cell(EXTRACTED, "tank")
    with pytest.raises(MeasureError):
        fingers(cell, Role("nfet_01v8", "outp", "gn3", "vss", "vss"))
    # the model must match exactly: no lvt fet sits on the core nets
    with pytest.raises(MeasureError):
        fingers(cell, Role("nfet_01v8_lvt", "outp", "gn1", "vss", "vss"))


def test_model_bench_coupled_gates_ignore_wiring():
    # the case couples outp to vsh and outn to nb through wiring, and neither is a coupled gate
    expected = {"vco_tank_gn1": False, "vco_tank_gn2": False, "vco_tank_gp1": False, "vco_tank_gp2": False,
                "vco_tank_gv1": True, "vco_tank_gv2": True}
    for path in (SCHEMATIC, EXTRACTED):
        cells = noise.subcircuits(path)
        ports = cells["tank"][0]
        mapping = ["vddo" if port == "vdd" else "0" if port == "vss" else port for port in ports]
        assert noise.coupled_gates(noise.flatten(cells, "tank", mapping, "vco_tank_")) == expected
