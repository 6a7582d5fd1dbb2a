"""Pump bench: currents and trim over the vmon window, PFD overlap and lock offset, disabled pump, hold, vmon
trip points, vctrl load, oscillator gain and the reference spur."""

import resource
import sys

import numpy as np

from bench import measure
from bench.measure_pump import (capacitance, charge_per_period, gain, largest_departure, largest_step_pct,
                                lock_offset, mismatch_pct, overlap, ripple_amplitude, spur_dbc, swing_pct,
                                trip_point, value_at)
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
SPUR_CYCLES = 20
SPUR_SKIP = 10
CAP_FREQUENCY = 1e6
WINDOW_MARGIN = 0.35
LEVELS = ("low", "mid", "high")

# lock offset runs with vctrl held, in phase and with the reference leading
LEAD = 25e-12
PULSE_CYCLES = 1
PULSE_STEP = 10e-12

# switch gates inside the pump: up output, up dump, down output, down dump
GATES = ("so_gate", "sd_gate", "do_gate", "dd_gate")

# disabled pump, a large lead so that every pulse is wide
DISABLED_LEAD = 1e-9
DISABLED_CYCLES = 3
DISABLED_STEP = 10e-12

# start-up wait of the sequencer: 64 ref2 cycles at the highest reference
HOLD_WAIT = 64 * 2 / 128.1e6
HOLD_START = 1e-9
HOLD_STEP = 1e-9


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


def window(vdd):
    return [WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN]


def vmon_lines(node="vctrl", tag=""):
    return (f"xvmon{tag} vdd 0 {node} vlow{tag} vhigh{tag} vmon\n"
            f"xlow{tag} vlow{tag} 0 0 vdd vdd low_n{tag} sky130_fd_sc_hd__inv_1\n"
            f"xhigh{tag} vhigh{tag} 0 0 vdd vdd high_n{tag} sky130_fd_sc_hd__inv_1\n")


def start_state(vdd, level):
    # the PFD has a DC solution with both outputs on, which drives the dump buffer away from vctrl for
    # about 15 ns, so the run starts in the state between pulses
    return f".ic v(xpfd.up_n)={vdd:g} v(xpfd.dn_n)={vdd:g} v(xcp.dump)={level:g}"


def pump_currents(corner):
    """Up and down current (A) into vctrl held at each window level, for every trim code, switches static."""
    vdd = corner.vdd
    # the code is swept as a voltage and split into bits outside the pump
    lines = [f"vdd vdd 0 {vdd:g}", "vcode code 0 0", f"ven en 0 {vdd:g}", "vhold hold 0 0",
             f"vhi high 0 {vdd:g}", "vlo low 0 0"]
    lines += [f"btr{index} tr{index} 0 v={vdd:g}*(floor(v(code)/{2 ** index}+0.01)"
              f"-2*floor(v(code)/{2 ** (index + 1)}+0.01))" for index in range(4)]
    for point, level in enumerate(window(vdd)):
        lines += [f"vsource{point} source{point} 0 {level:g}", f"vsink{point} sink{point} 0 {level:g}",
                  f"xsource{point} vdd 0 en hold high low low high tr0 tr1 tr2 tr3 source{point} cp",
                  f"xsink{point} vdd 0 en hold low high high low tr0 tr1 tr2 tr3 sink{point} cp"]
    names = " ".join(f"i(vsource{point}) i(vsink{point})" for point in range(3))
    run(corner, "pump_dc", deck(corner, "pump currents over the window", "\n".join(lines),
                                f"dc vcode 0 15 1\nwrdata pump_dc.txt {names}"))
    table = read_table(corner.dir / "pump_dc.txt")
    if not np.array_equal(np.rint(table["v-sweep"]).astype(int), np.arange(16)):
        raise SimulationError("pump_dc did not sweep the 16 trim codes")
    up = np.array([table[f"i(vsource{point})"] for point in range(3)])
    down = np.array([-table[f"i(vsink{point})"] for point in range(3)])
    return up, down


def pump_pulses(corner, name, level, lead):
    """PFD and pump with vctrl held at level and the reference leading by lead: net charge a period (C),
    overlap at the switch gates (s) and the smallest gate excursion (share of vdd)."""
    vdd = corner.vdd
    gates = [f"xcp.{node}" for node in GATES]
    body = (f"vdd vdd 0 {vdd:g}\n{clock_source('ref', 'ref', vdd, 1e-9)}"
            f"{clock_source('fb', 'fb', vdd, 1e-9 + lead)}"
            f"xpfd vdd 0 ref fb up upb dn dnb pfd\nven en 0 {vdd:g}\nvhold hold 0 0\n{trim_sources(vdd, TRIM_CODE)}\n"
            f"vport vctrl 0 {level:g}\nxcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp\n{vmon_lines()}"
            f"{start_state(vdd, level)}")
    stop = (PULSE_CYCLES + 1) * PERIOD + 1e-9
    saves = " ".join(f"v({node})" for node in gates)
    control = (f"tran {PULSE_STEP:g} {stop:g} 0 {PULSE_STEP:g}\n"
               f"wrdata {name}.txt i(vport) {saves}")
    run(corner, name, deck(corner, "pump pulses with vctrl held", body, control))
    table = read_table(corner.dir / f"{name}.txt")
    # current into the port source is charge delivered to vctrl; the first period is left to settle
    start = PERIOD + 0.5e-9
    stop = start + PULSE_CYCLES * PERIOD
    charge = charge_per_period(table["time"], table["i(vport)"], start, stop, PULSE_CYCLES)
    width = overlap(table["time"], table[f"v({gates[0]})"], table[f"v({gates[2]})"], vdd / 2, start, stop,
                    PULSE_CYCLES)
    inside = table["time"] >= start
    swing = min(swing_pct(table[f"v({node})"][inside], vdd) for node in gates)
    return charge, width, swing


def disabled_pump(corner):
    """Largest move of vctrl on the filter (V) while the PFD runs and the pump has en low."""
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd:g}", clock_source("ref", "ref", vdd, 1e-9),
             clock_source("fb", "fb", vdd, 1e-9 + DISABLED_LEAD), trim_sources(vdd, TRIM_CODE), "ven en 0 0",
             "vhold hold 0 0", "xpfd vdd 0 ref fb up upb dn dnb pfd",
             "xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp", "xlf vctrl 0 lf", vmon_lines(),
             f".ic v(vctrl)={vdd / 2:g} v(xlf.mid)={vdd / 2:g} v(xpfd.up_n)={vdd:g} v(xpfd.dn_n)={vdd:g}"]
    stop = DISABLED_CYCLES * PERIOD
    control = f"tran {DISABLED_STEP:g} {stop:g} 0 {DISABLED_STEP:g}\nwrdata disabled.txt v(vctrl)"
    run(corner, "disabled", deck(corner, "disabled pump", "\n".join(lines), control))
    table = read_table(corner.dir / "disabled.txt")
    # the first reference edge reaches the pfd just after 1 ns
    return largest_departure(table["time"], table["v(vctrl)"], 0.9e-9)


def hold_settling(corner):
    """vctrl minus vdd/2 (V) at the end of the start-up wait, from vctrl and c1 at 0 and at vdd."""
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}",
             f"vhold hold 0 pwl(0 0 {HOLD_START:g} 0 {HOLD_START + 0.1e-9:g} {vdd:g})",
             f"vhi high 0 {vdd:g}", "vlo low 0 0", trim_sources(vdd, TRIM_CODE)]
    ic = []
    for tag, start in (("low", 0.0), ("high", vdd)):
        lines += [f"xcp_{tag} vdd 0 en hold low high low high tr0 tr1 tr2 tr3 vc_{tag} cp",
                  f"xlf_{tag} vc_{tag} 0 lf", vmon_lines(f"vc_{tag}", f"_{tag}")]
        ic += [f"v(vc_{tag})={start:g}", f"v(xlf_{tag}.mid)={start:g}"]
    lines.append(".ic " + " ".join(ic))
    at = HOLD_START + 0.1e-9 + HOLD_WAIT
    control = f"tran {HOLD_STEP:g} {at + 10e-9:g} 0 {HOLD_STEP:g} uic\nwrdata hold.txt v(vc_low) v(vc_high)"
    run(corner, "hold", deck(corner, "hold settling", "\n".join(lines), control))
    table = read_table(corner.dir / "hold.txt")
    return [value_at(table["time"], table[column], at) - vdd / 2 for column in ("v(vc_low)", "v(vc_high)")]


def vmon_trips(corner):
    vdd = corner.vdd
    body = f"vdd vdd 0 {vdd:g}\nvctrl vctrl 0 {vdd / 2:g}\n{vmon_lines()}"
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

    vdd = corner.vdd
    levels = window(vdd)

    # currents, trim and up and down mismatch over the window
    up, down = pump_currents(corner)
    icp = (up + down) / 2
    figure("icp_ua", icp[1][TRIM_CODE] * 1e6)
    figure("icp_mismatch_pct", measure.worst(mismatch_pct(up[1], down[1])))
    figure("trim_step_max_pct", largest_step_pct(icp[1], icp[1][TRIM_CODE]))
    worst = []
    for point, name in enumerate(LEVELS):
        worst.append(measure.worst(mismatch_pct(up[point], down[point])))
        figure(f"mismatch_{name}_pct", worst[-1])
    figure("pump_mismatch_pct", abs(measure.worst(worst)))
    for code in range(16):
        print(f"# trim {code:2d}: " + ", ".join(f"up {up[point][code] * 1e6:6.1f} down {down[point][code] * 1e6:6.1f} uA"
                                              f" at {levels[point]:.3f} V" for point in range(3)), file=sys.stderr)

    low, high = vmon_trips(corner)
    figure("vmon_low_v", low)
    figure("vmon_high_v", high)

    # overlap, gate swing and lock offset with vctrl held, in phase and with the reference leading
    offsets = []
    swings = []
    for point, name in enumerate(LEVELS):
        charges = []
        for lead in (0.0, LEAD):
            charge, width, swing = pump_pulses(corner, f"pulses_{name}_{round(lead * 1e12)}", levels[point], lead)
            charges.append(charge)
            swings.append(swing)
            if name == "mid" and lead == 0:
                figure("overlap_ps", width * 1e12)
        offsets.append(lock_offset([0.0, LEAD], charges))
        print(f"# {levels[point]:.3f} V: {charges[0] * 1e15:+.2f} fC in phase, {charges[1] * 1e15:+.2f} fC "
              f"with the reference {LEAD * 1e12:.0f} ps ahead", file=sys.stderr)
        figure(f"offset_{name}_ps", offsets[-1] * 1e12)
    figure("static_offset_ps", abs(measure.worst(offsets)) * 1e12)
    figure("gate_swing_pct", min(swings))

    figure("disabled_mv", abs(disabled_pump(corner)) * 1e3)

    errors = hold_settling(corner)
    figure("hold_from_0_mv", errors[0] * 1e3)
    figure("hold_from_vdd_mv", errors[1] * 1e3)
    figure("hold_error_mv", abs(measure.worst(errors)) * 1e3)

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
