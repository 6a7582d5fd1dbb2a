import os
import stat
import subprocess
import sys
import time
import warnings
from pathlib import Path

import numpy as np
import pytest

from bench import spice
from bench.spice import Corner, SimulationError, deck, figure, read_table, run

CASES = Path(__file__).resolve().parent / "cases"
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def signoff_environment(folder):
    return {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "-40",
            "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice")}


# read_table

def test_read_table_by_name():
    table = read_table(CASES / "wrdata_good.txt")
    assert list(table) == ["time", "v(out)", "i(vdd)"]
    np.testing.assert_array_equal(table["time"], [0.0, 1e-10, 2e-10, 3e-10])
    np.testing.assert_array_equal(table["v(out)"], [0.0, 0.9, 1.8, 0.9])
    np.testing.assert_array_equal(table["i(vdd)"], [-1e-3, -1.5e-3, -2e-3, -1.5e-3])


def test_read_table_single_row(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" v(vctrl)        i(vdd)          \n 9.00000000e-01 -2.00000000e-03 \n")
    table = read_table(path)
    np.testing.assert_array_equal(table["v(vctrl)"], [0.9])
    np.testing.assert_array_equal(table["i(vdd)"], [-2e-3])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="no data file"):
        read_table(tmp_path / "absent.txt")


def test_read_table_fewer_columns_than_names():
    with pytest.raises(SimulationError, match="2 columns for 3 names"):
        read_table(CASES / "wrdata_short_row.txt")


def test_read_table_header_only():
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        with pytest.raises(SimulationError, match="0 columns"):
            read_table(CASES / "wrdata_header_only.txt")


def test_read_table_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        with pytest.raises(SimulationError):
            read_table(path)


@pytest.mark.parametrize("name", ["wrdata_ragged.txt", "wrdata_error_text.txt"])
def test_read_table_garbled_body(name):
    with pytest.raises(ValueError):
        read_table(CASES / name)


# Corner

def test_corner_without_signoff_raises(monkeypatch):
    for key in ENVIRONMENT:
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SimulationError, match="not started by signoff"):
        Corner()


@pytest.mark.parametrize("key", ENVIRONMENT)
def test_corner_names_each_missing_key(tmp_path, key):
    environment = signoff_environment(tmp_path)
    environment[key] = ""
    with pytest.raises(SimulationError, match=key):
        Corner(environment)


def test_corner_reads_environment(tmp_path):
    corner = Corner(signoff_environment(tmp_path))
    assert corner.name == "ss"
    assert corner.process == "ss"
    assert corner.vdd == pytest.approx(1.71, rel=1e-9, abs=0)
    assert corner.temp == pytest.approx(-40.0, rel=1e-9, abs=0)
    assert corner.dir == tmp_path
    assert corner.header == tmp_path / "header.spice"
    assert corner.netlist == tmp_path / "cells.spice"


def test_corner_process_apart_from_name(tmp_path):
    environment = signoff_environment(tmp_path)
    environment["SIGNOFF_CORNER"] = "ss_cold"
    environment["SIGNOFF_PROCESS"] = "ss"
    corner = Corner(environment)
    assert (corner.name, corner.process) == ("ss_cold", "ss")


@pytest.mark.parametrize("key, value", [("SIGNOFF_VDD", "1.7x"), ("SIGNOFF_TEMP", "cold")])
def test_corner_garbled_number(tmp_path, key, value):
    environment = signoff_environment(tmp_path)
    environment[key] = value
    with pytest.raises(ValueError):
        Corner(environment)


# deck

def test_deck_holds_models_options_and_parents(tmp_path):
    corner = Corner(signoff_environment(tmp_path))
    text = deck(corner, "osc check", "vdd vdd 0 1.8", "tran 1p 1n", parents=("vco",))
    lines = text.splitlines()
    assert lines[0] == "* osc check"
    assert f".include {corner.header}" in lines
    assert f".include {corner.netlist}" in lines
    assert f".include {spice.PARENTS['vco']}" in lines
    assert ".options method=trap klu" in lines
    assert "set num_threads=1" in lines
    assert lines.index(".control") < lines.index("tran 1p 1n") < lines.index("quit") < lines.index(".endc")
    assert lines[-1] == ".end"


def test_deck_noise_analysis_keeps_sparse_solver(tmp_path):
    corner = Corner(signoff_environment(tmp_path))
    control = "op\n  NOISE v(out) vin dec 10 1e4 1e8\nsetplot noise1\nwrdata out_noise.dat onoise_spectrum"
    lines = deck(corner, "noise", "", control).splitlines()
    assert ".options method=trap sparse" in lines
    assert not any("klu" in line for line in lines)


@pytest.mark.parametrize("control", ["tran 1p 1n\nwrdata pump_noise.dat v(out)", "ac dec 10 1e6 1e9", "op"])
def test_solver_klu_without_noise_analysis(control):
    # a file or vector named noise is not a noise analysis
    assert spice.solver(control) == "klu"


def test_deck_keeps_parent_order(tmp_path):
    corner = Corner(signoff_environment(tmp_path))
    lines = deck(corner, "loop", "", "tran 1p 1n", parents=("divider", "vco")).splitlines()
    assert lines.index(f".include {spice.PARENTS['divider']}") < lines.index(f".include {spice.PARENTS['vco']}")
    assert f".include {spice.PARENTS['pll']}" not in lines


def test_deck_unknown_parent(tmp_path):
    corner = Corner(signoff_environment(tmp_path))
    with pytest.raises(KeyError):
        deck(corner, "osc", "", "tran 1p 1n", parents=("ring",))


# run, with a stand-in for ngspice on the path

def fake_ngspice(folder, output, code=0):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}\nEOF\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script.parent) + os.pathsep + os.environ.get("PATH", "")


def test_run_returns_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "Circuit: * osc check\nngspice done"))
    corner = Corner(signoff_environment(tmp_path))
    output = run(corner, "osc", "* osc check\n.end\n")
    assert "ngspice done" in output
    assert (tmp_path / "osc.sp").read_text() == "* osc check\n.end\n"
    assert (tmp_path / "osc.log").exists()


@pytest.mark.parametrize("output, code", [
    ("Error: no such vector v(out)", 0),
    ("Warning: timestep too small; time = 1e-9", 0),
    ("doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted", 0),
    ("Could not find a valid modelname", 0),
    ("Fatal error: out of memory", 0),
    ("all fine", 1),
])
def test_run_failure_raises(tmp_path, monkeypatch, output, code):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, output, code))
    corner = Corner(signoff_environment(tmp_path))
    with pytest.raises(SimulationError, match="ngspice failed"):
        run(corner, "osc", "* osc check\n.end\n")


# figure

def test_figure_prints_name_and_value(capsys):
    figure("fvco", 4.0e9)
    figure("duty_cycle", 49.87654)
    figure("phase_error", -2.0e-11)
    assert capsys.readouterr().out.splitlines() == [
        "fvco = 4e+09", "duty_cycle = 49.88", "phase_error = -2e-11"]


def test_figure_digits(capsys):
    figure("tank_ghz", 3.92137, digits=6)
    figure("tank_ghz", 3.92137, digits=2)
    assert capsys.readouterr().out.splitlines() == ["tank_ghz = 3.92137", "tank_ghz = 3.9"]


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf")])
def test_figure_refuses_non_finite(capsys, value):
    with pytest.raises(SimulationError, match="not a number"):
        figure("fvco", value)
    assert capsys.readouterr().out == ""


def test_figure_refuses_text():
    with pytest.raises(ValueError):
        figure("fvco", "n/a")


# decks side by side

def test_in_folder_moves_only_the_folder(tmp_path):
    corner = Corner(signoff_environment(tmp_path))
    moved = spice.in_folder(corner, "centre")
    assert moved.dir == tmp_path / "centre" and moved.dir.is_dir()
    assert corner.dir == tmp_path
    assert (moved.vdd, moved.header, moved.netlist) == (corner.vdd, corner.header, corner.netlist)


def test_side_by_side_keeps_the_order_of_the_jobs():
    def job(value, pause):
        time.sleep(pause)
        return value

    assert spice.side_by_side([lambda: job(1, 0.05), lambda: job(2, 0.0), lambda: job(3, 0.02)], 3) == [1, 2, 3]


def test_side_by_side_raises_a_failed_job():
    def fails():
        raise SimulationError("no data file")

    with pytest.raises(SimulationError, match="no data file"):
        spice.side_by_side([lambda: 1, fails], 2)


# cpu_seconds

BURN_CHILD = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4:\n    pass\n"


def burn(seconds):
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass


def test_cpu_seconds_counts_finished_children():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", BURN_CHILD], check=True)
    spent = spice.cpu_seconds() - before
    assert 0.4 <= spent < 0.8


def test_cpu_seconds_counts_own_time():
    before = spice.cpu_seconds()
    burn(0.3)
    spent = spice.cpu_seconds() - before
    assert 0.3 <= spent < 0.5

