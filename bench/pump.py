"""Pump bench: currents and trim over the vmon window, PFD overlap and lock offset, disabled pump, hold, vmon
trip points, and the reference spur at the lock point of highest oscillator gain."""

import sys

import numpy as np

from bench.blocks import LANE_PIN, pwl, tuning_schedule
from bench.spice import Corner, SimulationError, cpu_seconds, deck, figure, read_table, run
import measure
from measure import trip_point
from measure.loop import settled_frequency
from measure.pump import (bands_near, capacitance, charge_per_period, highest_gain_lock, largest_departure,
                          largest_step_pct, lock_offset, mismatch_pct, overlap, ripple_amplitude, spur_dbc, swing_pct,
                          value_at)

FREF = 125e6
FREF_RANGE = (121.9e6, 128.1e6)
RATIO = 32
PERIOD = 1 / FREF
TRIM_CODE = 8
BIAS_CODE = 8
BANDS = 16
FMAX = 4.6e9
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

# tuning: three probe bands at vdd/2, then the bands near the top of the lock range at levels across the
# vmon window. At a fixed output frequency the gain follows the varactor's slope alone, and it grows as the
# cube of the frequency, so the highest-gain lock point lies near the top of the range.
PROBE_BANDS = (0, 8, 15)
NEAR_STEPS = 1.5
TUNING_LEVELS = 7
TUNING_START_NS = 40.0
# several times what the varactor gates and the vctrl filter take to settle after a step
TUNING_LEVEL_NS = 16.0
SETTLED_SHARE = 5e-4

# spur run: the oscillator starts and its bias settles, then whole reference periods are measured
SPUR_START = 48e-9
SPUR_CYCLES = 6
SPUR_TAIL = 0.5e-9

# start-up wait of the sequencer: 64 ref2 cycles at the highest reference
HOLD_WAIT = 64 * 2 / 128.1e6
HOLD_START = 1e-9
HOLD_STEP = 1e-9


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def vco_lines(vdd, vctrl_node, bank):
    """The vco parent with outbuf on each tank node and the lane drivers as their input pins; bank names the
    15 thermometer nodes."""
    sources = [f"vdac{index} dac{index} 0 {vdd * bit:g}" for index, bit in enumerate(bits(BIAS_CODE, 4))]
    return "\n".join(sources + [
        f"vvco_en vco_en 0 {vdd:g}",
        f"xvco vdd 0 tankp tankn {vctrl_node} vco_en dac0 dac1 dac2 dac3 {' '.join(bank)} vco",
        "cw_tankp tankp 0 4f", "cw_tankn tankn 0 4f",
        "xbufp vdd 0 tankp outp outbuf", "xbufn vdd 0 tankn outn outbuf",
        f"clanep outp 0 {LANE_PIN}", f"clanen outn 0 {LANE_PIN}"]) + "\n"


def fixed_bank(band):
    return ["vdd" if index < band else "0" for index in range(BANDS - 1)]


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


def pump_pulses(corner, name, level, lead, period=PERIOD):
    """PFD and pump with vctrl held at level and the reference leading by lead: net charge a period (C),
    overlap at the switch gates (s) and the smallest gate excursion (share of vdd)."""
    vdd = corner.vdd
    gates = [f"xcp.{node}" for node in GATES]
    body = (f"vdd vdd 0 {vdd:g}\n{clock_source('ref', 'ref', vdd, 1e-9, period)}"
            f"{clock_source('fb', 'fb', vdd, 1e-9 + lead, period)}"
            f"xpfd vdd 0 ref fb up upb dn dnb pfd\nven en 0 {vdd:g}\nvhold hold 0 0\n{trim_sources(vdd, TRIM_CODE)}\n"
            f"vport vctrl 0 {level:g}\nxcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp\n{vmon_lines()}"
            f"{start_state(vdd, level)}")
    stop = (PULSE_CYCLES + 1) * period + 1e-9
    saves = " ".join(f"v({node})" for node in gates)
    control = (f"tran {PULSE_STEP:g} {stop:g} 0 {PULSE_STEP:g}\n"
               f"wrdata {name}.txt i(vport) {saves}")
    run(corner, name, deck(corner, "pump pulses with vctrl held", body, control))
    table = read_table(corner.dir / f"{name}.txt")
    # current into the port source is charge delivered to vctrl; the first period is left to settle
    start = period + 0.5e-9
    stop = start + PULSE_CYCLES * period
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


def vctrl_load(corner, band, level):
    """Capacitance on vctrl from the pump, vmon and the running oscillator's varactor at a lock point (F)."""
    vdd = corner.vdd
    body = (f"vdd vdd 0 {vdd:g}\nven en 0 {vdd:g}\nvhold hold 0 0\nvup up 0 0\nvupb upb 0 {vdd:g}\nvdn dn 0 0\n"
            f"vdnb dnb 0 {vdd:g}\n{trim_sources(vdd, TRIM_CODE)}\nvport vctrl 0 dc {level:g} ac 1\n"
            f"xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp\n{vmon_lines()}"
            f"{vco_lines(vdd, 'vctrl', fixed_bank(band))}")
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


def tuning(corner, name, bands, levels):
    """Oscillator frequency (Hz) of each band at each vctrl level, in one run with vctrl driven."""
    vdd = corner.vdd
    segments = tuning_schedule(bands, levels, TUNING_START_NS, TUNING_LEVEL_NS)
    vctrl = [(0.0, segments[0][1])]
    for _, level, begin, _, _ in segments[1:]:
        vctrl += [(begin, vctrl[-1][1]), (begin + 0.1, level)]
    lines = [f"vdd vdd 0 {vdd:g}", f"vctrl vctrl 0 {pwl(vctrl)}"]
    for bit in range(BANDS - 1):
        points = [(0.0, vdd if segments[0][0] > bit else 0.0)]
        for band, _, begin, _, _ in segments[1:]:
            level = vdd if band > bit else 0.0
            if level != points[-1][1]:
                points += [(begin, points[-1][1]), (begin + 0.1, level)]
        lines.append(f"vt{bit} t{bit} 0 {pwl(points)}")
    lines += [vco_lines(vdd, "vctrl", [f"t{bit}" for bit in range(BANDS - 1)]),
              f".ic v(tankp)={vdd / 2 + 0.2:g} v(tankn)={vdd / 2 - 0.2:g}"]
    step = 1 / (50 * FMAX)
    control = (f"tran {step:.4e} {segments[-1][4] * 1e-9:.4e} 0 {step:.4e}\n"
               f"let swing = v(tankp) - v(tankn)\nwrdata {name}.txt swing")
    run(corner, name, deck(corner, "oscillator tuning", "\n".join(lines), control, parents=["vco"]))
    table = read_table(corner.dir / f"{name}.txt")
    curves = {band: [] for band in bands}
    for band, level, _, begin, end in segments:
        try:
            frequency = settled_frequency(table["time"], table["swing"], begin * 1e-9, end * 1e-9, SETTLED_SHARE)
        except measure.MeasureError as error:
            raise SimulationError(f"{name}, band {band} at {level:.3f} V: {error}") from error
        curves[band].append((level, frequency))
    return {band: np.array([frequency for _, frequency in sorted(points)]) for band, points in curves.items()}


def highest_gain_point(corner, low, high):
    """(band, vctrl, frequency, gain) of the lock point of highest gain inside the vmon window."""
    vdd = corner.vdd
    probe = tuning(corner, "tuning_probe", PROBE_BANDS, [vdd / 2])
    top = RATIO * FREF_RANGE[1]
    bands = bands_near(PROBE_BANDS, [probe[band][0] for band in PROBE_BANDS], top, NEAR_STEPS, BANDS)
    if not bands:
        raise SimulationError(f"no band within {NEAR_STEPS} steps of {top / 1e9:.4f} GHz at vdd/2")
    levels = list(np.linspace(low, high, TUNING_LEVELS))
    curves = tuning(corner, "tuning", bands, levels)
    for band in bands:
        print(f"# band {band}: " + ", ".join(f"{frequency / 1e9:.4f}" for frequency in curves[band])
              + " GHz at " + ", ".join(f"{level:.3f}" for level in levels) + " V", file=sys.stderr)
    return highest_gain_lock(levels, curves, RATIO * FREF_RANGE[0], top)


def locked_ripple(corner, band, level, fref, offset):
    """Peak vctrl ripple (V) at fref with the oscillator running at a lock point, the feedback lagging by
    the lock offset, and the filter, vmon and varactor on vctrl."""
    vdd = corner.vdd
    period = 1 / fref
    body = (f"vdd vdd 0 {vdd:g}\n{clock_source('ref', 'ref', vdd, 1e-9, period)}"
            f"{clock_source('fb', 'fb', vdd, 1e-9 + offset, period)}"
            f"xpfd vdd 0 ref fb up upb dn dnb pfd\nven en 0 {vdd:g}\nvhold hold 0 0\n{trim_sources(vdd, TRIM_CODE)}\n"
            f"xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp\nxlf vctrl 0 lf\n{vmon_lines()}"
            f"{vco_lines(vdd, 'vctrl', fixed_bank(band))}"
            f"{start_state(vdd, level)} v(vctrl)={level:g} v(xlf.mid)={level:g} "
            f"v(tankp)={vdd / 2 + 0.2:g} v(tankn)={vdd / 2 - 0.2:g}\n")
    first = 1e-9 + np.ceil((SPUR_START - 1e-9) / period) * period
    last = first + SPUR_CYCLES * period
    step = 1 / (50 * FMAX)
    control = (f"tran {step:.4e} {last + SPUR_TAIL:.6e} 0 {step:.4e}\n"
               "linearize v(vctrl)\nwrdata spur_tran.txt v(vctrl)")
    run(corner, "spur_tran", deck(corner, "vctrl ripple at lock", body, control, parents=["vco"]))
    table = read_table(corner.dir / "spur_tran.txt")
    return ripple_amplitude(table["time"], table["v(vctrl)"], fref, first, last)


def clock_source(name, node, vdd, delay, period=PERIOD):
    # 100 ohm source with 100 ps edges, buffered by a kit cell as the logic would be
    return (f"v{name} {name}_src 0 pulse(0 {vdd:g} {delay:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})\n"
            f"r{name} {name}_src {name}_pad 100\n"
            f"xb{name} {name}_pad 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2\n")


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

    # spur at the lock point of highest gain, with the pump at its own lock offset there
    band, vctrl, frequency, kvco = highest_gain_point(corner, low, high)
    fref = frequency / RATIO
    figure("lock_band", band)
    figure("lock_vctrl_v", vctrl)
    figure("lock_ghz", frequency / 1e9)
    figure("kvco_mhz_per_v", kvco / 1e6)
    charges = [pump_pulses(corner, f"pulses_lock_{round(lead * 1e12)}", vctrl, lead, 1 / fref)[0]
               for lead in (0.0, LEAD)]
    offset = lock_offset([0.0, LEAD], charges)
    figure("lock_offset_ps", offset * 1e12)
    figure("cvctrl_pf", vctrl_load(corner, band, vctrl) * 1e12)
    amplitude = locked_ripple(corner, band, vctrl, fref, offset)
    figure("ripple_uv", amplitude * 1e6)
    figure("spur_dbc", spur_dbc(kvco, amplitude, fref))

    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
