#!/usr/bin/env python3
"""Sweep the kit's 1.8 V MOSFETs in ngspice and write gm/ID tables, one CSV per device and length."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.3, 0.5, 1.0)
WIDTH = 5.0
DIFFUSION = 0.29
VDS = 0.9
VGS_STOP = 1.8
VGS_STEP = 0.01
TEMP = 27
COLUMNS = ("vgs_v", "id_per_um_ua", "gm_id_per_v", "gm_gds", "ft_ghz", "vth_v")
QUANTITIES = ("id", "gm", "gds", "vth")
POINTS = round(VGS_STOP / VGS_STEP) + 1

# continuous model files as in the signoff header, because .lib tt takes about 12 s to load
HEADER = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {pdk}/continuous/parameters_fet_tt.spice
.include {pdk}/continuous/parameters_res_nom.spice
.include {pdk}/continuous/parameters_cap_nom.spice
.include {pdk}/continuous/models_global.spice
.include {pdk}/continuous/models_fet.spice
"""


class SweepError(RuntimeError):
    pass


def table_name(device, length):
    text = f"{length:g}"
    if "." not in text:
        text += ".0"
    return f"{device}_l{text.replace('.', 'p')}.csv"


def probe(device, quantity):
    return f"@m.xm1.msky130_fd_pr__{device}[{quantity}]"


def deck(device, length, data, gate):
    # the p device is swept with every potential negated against its source and bulk at 0 V
    sign = -1 if device.startswith("p") else 1
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    vectors = " ".join(probe(device, quantity) for quantity in QUANTITIES)
    return "\n".join([
        f"* gm/ID sweep of sky130_fd_pr__{device} at L = {length:g} um",
        HEADER.format(pdk=PDK).strip(),
        f".temp {TEMP}",
        f"xm1 d g 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} "
        f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}",
        f"vd d 0 {sign * VDS:g}",
        "vg g 0 dc 0 ac 1",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
        f"wrdata {data} {vectors}",
        # the model's own cgg leaves out the overlap and fringe capacitance, so the
        # whole gate capacitance is taken from a 1 GHz ac run at every point
        "destroy all",
        "save vg#branch",
        "unset wr_vecnames",
        "set appendwrite",
        "let step = 0",
        f"repeat {POINTS}",
        f"alter vg dc = step * {sign * VGS_STEP:g}",
        "ac lin 1 1e9 1e9",
        "let cgg = -imag(i(vg)) / (2 * pi * 1e9)",
        f"wrdata {gate} cgg",
        "destroy all",
        "let step = step + 1",
        "end",
        "quit",
        ".endc",
        ".end", ""])


def simulate(device, length, folder):
    folder = Path(folder)
    data = folder / "sweep.dat"
    gate = folder / "gate.dat"
    path = folder / "sweep.sp"
    path.write_text(deck(device, length, data.name, gate.name))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    bad = [line for line in result.stdout.splitlines()
           if line.lower().startswith(("error", "fatal")) or "no such vector" in line.lower()
           or "could not find a valid modelname" in line.lower()]
    if result.returncode != 0 or bad or not data.exists() or not gate.exists():
        tail = "\n".join(bad[:5] or result.stdout.splitlines()[-20:])
        raise SweepError(f"ngspice failed on {device} L={length:g}:\n{tail}")

    with open(data) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    if values.shape[1] != len(names):
        raise SweepError(f"{data}: {values.shape[1]} columns for {len(names)} names")
    columns = {name: values[:, index] for index, name in enumerate(names)}
    try:
        device_values = {quantity: np.abs(columns[probe(device, quantity)]) for quantity in QUANTITIES}
        vgs = np.abs(columns["v-sweep"])
    except KeyError as missing:
        raise SweepError(f"{data}: no column {missing}") from None

    capacitance = np.loadtxt(gate, ndmin=2)
    if capacitance.shape != (vgs.size, 2):
        raise SweepError(f"{gate}: {capacitance.shape[0]} ac points for {vgs.size} dc points")
    device_values["cgg"] = capacitance[:, 1]
    return vgs, device_values


def table(vgs, device_values):
    current = device_values["id"]
    gm = device_values["gm"]
    rows = np.column_stack([
        vgs,
        current / WIDTH * 1e6,
        gm / current,
        gm / device_values["gds"],
        gm / (2 * math.pi * device_values["cgg"]) * 1e-9,
        device_values["vth"],
    ])
    grid = np.arange(POINTS) * VGS_STEP
    if rows.shape[0] != POINTS or not np.allclose(vgs, grid, atol=1e-6):
        raise SweepError(f"sweep gave {rows.shape[0]} points, {POINTS} expected on a {VGS_STEP:g} V grid")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 1:] <= 0):
        raise SweepError("sweep gave a value that is not finite and positive")
    return rows


def write(path, device, length, rows):
    with open(path, "w") as handle:
        handle.write(f"# generated by gmid/sweep.py: sky130_fd_pr__{device} tt {TEMP} C, "
                     f"W={WIDTH:g} um, L={length:g} um, |VDS|={VDS:g} V, VSB=0, magnitudes\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row[0]:.3f}," + ",".join(f"{value:.6g}" for value in row[1:]) + "\n")


def read(path):
    with open(path) as handle:
        if not handle.readline().startswith("# generated by gmid/sweep.py"):
            raise SweepError(f"{path} was not written by gmid/sweep.py")
        names = handle.readline().strip().split(",")
        rows = np.loadtxt(handle, delimiter=",", ndmin=2)
    if tuple(names) != COLUMNS or rows.shape != (POINTS, len(COLUMNS)):
        raise SweepError(f"{path}: columns {names}, {rows.shape[0]} rows")
    return rows


def compare(fresh, committed, tolerance=1e-3):
    """Each committed table against a fresh sweep; a missing table or a relative change above tolerance fails."""
    faults = []
    for device in DEVICES:
        for length in LENGTHS:
            name = table_name(device, length)
            if not (Path(fresh) / name).exists() or not (Path(committed) / name).exists():
                faults.append(f"{name}: missing")
                continue
            differ = ~np.isclose(read(Path(fresh) / name), read(Path(committed) / name),
                                 rtol=tolerance, atol=0)
            if differ.any():
                faults.append(f"{name}: {differ.sum()} values differ by more than {tolerance:g} relative")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "gmid" / "tables")
    parser.add_argument("--compare", type=Path, nargs=2, metavar=("FRESH", "COMMITTED"),
                        help="compare two table folders instead of sweeping")
    args = parser.parse_args(argv)

    if args.compare:
        faults = compare(*args.compare)
        for fault in faults:
            print(fault)
        if faults:
            return 1
        print(f"{len(DEVICES) * len(LENGTHS)} tables match")
        return 0

    args.out.mkdir(parents=True, exist_ok=True)

    for device in DEVICES:
        for length in LENGTHS:
            with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
                vgs, device_values = simulate(device, length, folder)
            path = args.out / table_name(device, length)
            write(path, device, length, table(vgs, device_values))
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
