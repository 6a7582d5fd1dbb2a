"""The drawn tank's highest frequency: band 0 at the top of the vmon window."""

import sys

from bench import osc, spice
import measure
from measure import osc as measure_osc

BAND = 0

# vmon's high comparator trips at its tap, this far below vdd
TOP_BELOW_VDD = 0.35


def main():
    corner = spice.Corner()
    tank = osc.TankDevices(corner)
    print(f"run: tank, coil, vco_dac, outbuf and div_cml transistors, corner {corner.name}", flush=True)
    print(f"netlist: {tank.summary()}", flush=True)

    vctrl = corner.vdd - TOP_BELOW_VDD
    f, peak, offsets = osc.single_band(corner, BAND, vctrl, corner.vdd, osc.START_NS, "band",
                                       f"tank band {BAND} at vctrl {vctrl:.3f} V")
    node, offset, share = measure_osc.worst_offset(offsets, osc.TOLERANCE_V)

    spice.figure("amplitude_vpk_diff", peak)
    spice.figure("settle_worst_mv", offset * 1e3)
    spice.figure("cpu_s", spice.cpu_seconds())
    # a frequency taken off the bias point leaves the row unmeasured, as in the osc bench
    if share > 1:
        print(f"tank_osc: {node} {offset * 1e3:+.1f} mV from its operating point, fmax_ghz withheld "
              f"({f / 1e9:.4f} GHz)", file=sys.stderr, flush=True)
        return
    spice.figure("fmax_ghz", f / 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"tank_osc: {error}", file=sys.stderr)
        sys.exit(1)
