"""Window bench: the four vctrl trip points of vmon and vnear and the inner window's separation."""

import sys

from bench.spice import Corner, SimulationError, cpu_seconds, deck, figure, read_table, run
import measure
from measure.pump import capacitance
from measure.window import hysteresis, separations, trips, value_at

STEP = 0.001
CAP_FREQUENCY = 1e6
OUTPUTS = ("vlow", "vhigh", "vnear_low", "vnear_high")


def monitor_lines(vdd):
    """vmon and vnear on their own supplies, each output loaded by a kit inverter as in the logic."""
    lines = [f"vsupply_vmon vdd_vmon 0 {vdd:g}", f"vsupply_vnear vdd_vnear 0 {vdd:g}",
             f"vsupply_logic vdd_logic 0 {vdd:g}",
             "xvmon vdd_vmon 0 vctrl vlow vhigh vmon",
             "xvnear vdd_vnear 0 vctrl vnear_low vnear_high vnear"]
    lines += [f"xload_{name} {name} 0 0 vdd_logic vdd_logic {name}_b sky130_fd_sc_hd__inv_1" for name in OUTPUTS]
    return lines


def sweeps(corner):
    """Trips of a rising and a falling dc sweep of vctrl, and both cells' supply currents on the rising one."""
    vdd = corner.vdd
    body = [f"vctrl vctrl 0 {vdd / 2:g}"] + monitor_lines(vdd)
    saves = " ".join(f"v({name})" for name in OUTPUTS) + " i(vsupply_vmon) i(vsupply_vnear)"
    control = (f"dc vctrl 0 {vdd:g} {STEP:g}\nwrdata window_up.dat {saves}\n"
               f"dc vctrl {vdd:g} 0 {-STEP:g}\nwrdata window_down.dat {saves}")
    run(corner, "window_dc", deck(corner, "vmon and vnear trip points", "\n".join(body), control))

    found = []
    for name in ("window_up.dat", "window_down.dat"):
        table = read_table(corner.dir / name)
        sweep = table["v-sweep"]
        if sweep.size < 2 or abs(abs(sweep[-1] - sweep[0]) - vdd) > STEP:
            raise SimulationError(f"{name} does not sweep vctrl from rail to rail")
        try:
            found.append(trips(sweep, {output: table[f"v({output})"] for output in OUTPUTS}, vdd / 2))
        except measure.MeasureError as error:
            raise SimulationError(f"{name}: {error}") from error
    up = read_table(corner.dir / "window_up.dat")
    currents = {cell: -value_at(up["v-sweep"], up[f"i(vsupply_{cell})"], vdd / 2) for cell in ("vmon", "vnear")}
    return found[0], found[1], currents


def window_trips(corner):
    """vctrl (V) at which vlow and vnear_low fall and vnear_high and vhigh rise, vctrl swept up."""
    return sweeps(corner)[0]


def input_capacitance(corner):
    """Capacitance that vnear adds to vctrl at vdd/2 (F)."""
    vdd = corner.vdd
    body = [f"vsupply vdd 0 {vdd:g}", f"vport vctrl 0 dc {vdd / 2:g} ac 1",
            "xvnear vdd 0 vctrl vnear_low vnear_high vnear",
            "xload_low vnear_low 0 0 vdd vdd low_b sky130_fd_sc_hd__inv_1",
            "xload_high vnear_high 0 0 vdd vdd high_b sky130_fd_sc_hd__inv_1"]
    control = (f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}\n"
               "let susceptance = -imag(i(vport))\nlet hertz = real(frequency)\n"
               "wrdata vnear_ac.dat hertz susceptance")
    run(corner, "vnear_ac", deck(corner, "vnear load on vctrl", "\n".join(body), control))
    table = read_table(corner.dir / "vnear_ac.dat")
    return float(capacitance(table["hertz"], table["susceptance"])[0])


def main():
    corner = Corner()
    print(f"run: schematic, vmon and vnear transistors, dc sweep of vctrl up and down, corner {corner.name}",
          flush=True)

    rising, falling, currents = sweeps(corner)
    for name, label in (("vlow", "vmon_low_v"), ("vnear_low", "vnear_low_v"),
                        ("vnear_high", "vnear_high_v"), ("vhigh", "vmon_high_v")):
        figure(label, rising[name])
    inner_low, inner_high = separations(rising)
    figure("inner_low_mv", inner_low * 1e3)
    figure("inner_high_mv", inner_high * 1e3)
    figure("hysteresis_mv", hysteresis(rising, falling) * 1e3)
    figure("vmon_ua", currents["vmon"] * 1e6)
    figure("vnear_ua", currents["vnear"] * 1e6)
    figure("vnear_cvctrl_ff", input_capacitance(corner) * 1e15)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
