"""Pump bench: pump current and trim, vmon trip points, vctrl load, oscillator gain and the reference spur."""

import resource
import sys

import numpy as np

from bench import measure
from bench.measure_pump import (capacitance, gain, largest_step_pct, mismatch_pct, ripple_amplitude,
                                spur_dbc, trip_point)
from bench.spice import Corner, SimulationError, deck, figure, read_table, run

FREF = 125e6
PERIOD = 1 / FREF
TRIM_CODE = 8
BIAS_CODE = 8
BAND = 8
BANDS = 15
KVCO_STEP = 0.1
FVCO = 4e9
OSC_RUN = 40e-9
OSC_WINDOW = 16e-9
SPUR_CYCLES = 30
SPUR_SKIP = 10
CAP_FREQUENCY = 1e6


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def vco_line(vdd, vctrl_node, enable):
    bank = " ".join("vdd" if index < BAND else "0" for index in range(BANDS))
    sources = [f"vdac{index} dac{index} 0 {vdd * bit:g}" for index, bit in enumerate(bits(BIAS_CODE, 4))]
    line = (f"xvco vdd 0 tankp tankn {vctrl_node} {enable} dac0 dac1 dac2 dac3 {bank} vco\n"
            "xbufp vdd 0 tankp outp outbuf\n"
            "xbufn vdd 0 tankn outn outbuf\n"
            "xloadp outp 0 0 vdd vdd lanep sky130_fd_sc_hd__clkbuf_16\n"
            "xloadn outn 0 0 vdd vdd lanen sky130_fd_sc_hd__clkbuf_16\n")
    return "\n".join(sources) + "\n" + line


def trim_sources(vdd, code):
    return "\n".join(f"vtr{index} tr{index} 0 {vdd * bit:g}" for index, bit in enumerate(bits(code, 4)))


def pump_current(corner):
    """Up and down current into vctrl at vdd/2 for every trim code, switches held static."""
    vdd = corner.vdd
    # the code is swept as a voltage and split into bits outside the pump
    code_bits = "\n".join(
        f"btr{index} tr{index} 0 v={vdd:g}*(floor(v(code)/{2 ** index}+0.01)"
        f"-2*floor(v(code)/{2 ** (index + 1)}+0.01))" for index in range(4))
    body = f"""
vdd vdd 0 {vdd:g}
vcode code 0 0
{code_bits}
ven en 0 {vdd:g}
vhold hold 0 0
vhi high 0 {vdd:g}
vlo low 0 0
vsource vsource 0 {vdd / 2:g}
vsink vsink 0 {vdd / 2:g}
xsource vdd 0 en hold high low low high tr0 tr1 tr2 tr3 vsource cp
xsink vdd 0 en hold low high high low tr0 tr1 tr2 tr3 vsink cp
"""
    control = """
dc vcode 0 15 1
wrdata pump_dc.txt i(vsource) i(vsink)
"""
    run(corner, "pump_dc", deck(corner, "pump current and trim", body, control))
    table = read_table(corner.dir / "pump_dc.txt")
    codes = np.rint(table["v-sweep"]).astype(int)
    if not np.array_equal(codes, np.arange(16)):
        raise SimulationError("pump_dc did not sweep the 16 trim codes")
    source = table["i(vsource)"]
    sink = -table["i(vsink)"]
    return source, sink


def vmon_trips(corner):
    vdd = corner.vdd
    body = f"""
vdd vdd 0 {vdd:g}
vctrl vctrl 0 {vdd / 2:g}
xvmon vdd 0 vctrl vlow vhigh vmon
xlow vlow 0 0 vdd vdd low_n sky130_fd_sc_hd__inv_1
xhigh vhigh 0 0 vdd vdd high_n sky130_fd_sc_hd__inv_1
"""
    control = f"""
dc vctrl 0 {vdd:g} 0.001
wrdata vmon_dc.txt v(vlow) v(vhigh)
"""
    run(corner, "vmon_dc", deck(corner, "vmon trip points", body, control))
    table = read_table(corner.dir / "vmon_dc.txt")
    sweep = table["v-sweep"]
    low = trip_point(sweep, table["v(vlow)"], vdd / 2, "fall")
    high = trip_point(sweep, table["v(vhigh)"], vdd / 2, "rise")
    return low, high


def vctrl_load(corner):
    """Capacitance on vctrl from the pump, vmon and the running oscillator's varactor, at the lock point."""
    vdd = corner.vdd
    body = f"""
vdd vdd 0 {vdd:g}
ven en 0 {vdd:g}
vhold hold 0 0
vup up 0 0
vupb upb 0 {vdd:g}
vdn dn 0 0
vdnb dnb 0 {vdd:g}
{trim_sources(vdd, TRIM_CODE)}
vport vctrl 0 dc {vdd / 2:g} ac 1
xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp
xvmon vdd 0 vctrl vlow vhigh vmon
xlow vlow 0 0 vdd vdd low_n sky130_fd_sc_hd__inv_1
xhigh vhigh 0 0 vdd vdd high_n sky130_fd_sc_hd__inv_1
vvco_en vco_en 0 {vdd:g}
{vco_line(vdd, "vctrl", "vco_en")}
"""
    control = f"""
ac lin 3 {CAP_FREQUENCY / 2:g} {CAP_FREQUENCY * 1.5:g}
let susceptance = -imag(i(vport))
let hertz = real(frequency)
wrdata vctrl_ac.txt hertz susceptance
"""
    run(corner, "vctrl_ac", deck(corner, "vctrl port admittance", body, control, parents=["vco"]))
    table = read_table(corner.dir / "vctrl_ac.txt")
    values = capacitance(table["hertz"], table["susceptance"])
    if values.size != 3 or np.ptp(values) > 0.05 * abs(values.mean()):
        raise SimulationError(f"vctrl load is not a capacitance: {values}")
    return float(values.mean())


def oscillator_gain(corner):
    """Kvco in band 8 at the fixed dac code, from two short runs either side of vdd/2."""
    vdd = corner.vdd
    low, high = vdd / 2 - KVCO_STEP, vdd / 2 + KVCO_STEP
    body = f"""
vdd vdd 0 {vdd:g}
vvco_en vco_en 0 {vdd:g}
vctrl vctrl 0 {low:g}
{vco_line(vdd, "vctrl", "vco_en")}
.ic v(tankp)={vdd / 2 + 0.2:g} v(tankn)={vdd / 2 - 0.2:g}
"""
    step = 1 / (50 * FVCO)
    control = f"""
tran {step:g} {OSC_RUN:g} 0 {step:g}
let differential = v(tankp) - v(tankn)
linearize differential
wrdata osc_low.txt differential
alter vctrl dc={high:g}
tran {step:g} {OSC_RUN:g} 0 {step:g}
let differential = v(tankp) - v(tankn)
linearize differential
wrdata osc_high.txt differential
"""
    run(corner, "osc_gain", deck(corner, "oscillator gain", body, control, parents=["vco"]))
    frequencies = []
    for name in ("osc_low", "osc_high"):
        table = read_table(corner.dir / f"{name}.txt")
        frequencies.append(measure.frequency(table["time"], table["differential"], 0.0,
                                             start=OSC_RUN - OSC_WINDOW, least_cycles=20))
    return gain(frequencies[0], frequencies[1], low, high), frequencies


def clock_source(name, node, vdd, delay):
    # 100 ohm source with 100 ps edges, buffered by a kit cell as the logic would be
    return (f"v{name} {name}_src 0 pulse(0 {vdd:g} {delay:g} 100p 100p {PERIOD / 2 - 100e-12:g} {PERIOD:g})\n"
            f"r{name} {name}_src {name}_pad 100\n"
            f"xb{name} {name}_pad 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2\n")


def ripple(corner):
    """Peak vctrl ripple at fref with ref and fb in phase, the real filter, vmon and varactor on vctrl."""
    vdd = corner.vdd
    body = f"""
vdd vdd 0 {vdd:g}
{clock_source("ref", "ref", vdd, 1e-9)}
{clock_source("fb", "fb", vdd, 1e-9)}
xpfd vdd 0 ref fb up upb dn dnb pfd
ven en 0 {vdd:g}
vhold hold 0 0
{trim_sources(vdd, TRIM_CODE)}
xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp
xlf vctrl 0 lf
xvmon vdd 0 vctrl vlow vhigh vmon
xlow vlow 0 0 vdd vdd low_n sky130_fd_sc_hd__inv_1
xhigh vhigh 0 0 vdd vdd high_n sky130_fd_sc_hd__inv_1
vvco_en vco_en 0 0
{vco_line(vdd, "vctrl", "vco_en")}
.ic v(vctrl)={vdd / 2:g} v(xlf.mid)={vdd / 2:g}
"""
    stop = SPUR_CYCLES * PERIOD
    step = PERIOD / 400
    control = f"""
tran {step:g} {stop:g} 0 {step:g}
linearize v(vctrl)
wrdata spur_tran.txt v(vctrl)
"""
    run(corner, "spur_tran", deck(corner, "vctrl ripple at lock", body, control, parents=["vco"]))
    table = read_table(corner.dir / "spur_tran.txt")
    return ripple_amplitude(table["time"], table["v(vctrl)"], FREF, SPUR_SKIP * PERIOD,
                            (SPUR_CYCLES - 1) * PERIOD)


def main():
    corner = Corner()

    source, sink = pump_current(corner)
    icp = (source + sink) / 2
    figure("icp_ua", icp[TRIM_CODE] * 1e6)
    figure("icp_mismatch_pct", measure.worst(mismatch_pct(source, sink)))
    figure("trim_step_max_pct", largest_step_pct(icp, icp[TRIM_CODE]))
    for code in range(16):
        print(f"# trim {code:2d}: up {source[code] * 1e6:6.1f} uA, down {sink[code] * 1e6:6.1f} uA",
              file=sys.stderr)

    low, high = vmon_trips(corner)
    figure("vmon_low_v", low)
    figure("vmon_high_v", high)

    figure("cvctrl_pf", vctrl_load(corner) * 1e12)

    kvco, frequencies = oscillator_gain(corner)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("fvco_ghz", np.mean(frequencies) / 1e9)

    amplitude = ripple(corner)
    figure("ripple_uv", amplitude * 1e6)
    figure("spur_dbc", spur_dbc(kvco, amplitude, FREF))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
