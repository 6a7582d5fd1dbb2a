"""Short transistor measurements of the loop's blocks at the signoff corner."""

import re

import numpy as np

from bench.spice import SimulationError, deck, read_table, run
import measure
from measure.loop import (capacitance_fit, charge_curve, divider_delay_from_runs, filter_fit, pulse_charge,
                          pulse_overlap, settled_frequency, step_delay)

RATIO = 32
BANDS = 16
TRIM_CODE = 8
FMAX = 4.6e9

# tuning schedule, ns
START_NS = 200.0
BAND_SETTLE_NS = 4.0
LEVEL_SETTLE_NS = 6.0
MEASURE_NS = 3.0
EDGE_NS = 0.1
KICK = 0.2

# the two halves of a measuring window must agree to this share, and the first point with itself 10 ns earlier
SETTLED_SHARE = 5e-4
START_SHARE = 2.5e-4
START_CHECK_NS = 10.0

# vctrl may sit this far from its source in a tuning window
HELD_OFFSET = 0.02

# sine drive of the divider, per side, and the second frequency of the two-run delay measurement
DRIVE_AMPLITUDE = 0.8
DRIVE_SOURCE = 50
SECOND_FREQUENCY = 0.9
DIVIDER_EDGES = 4

# pump charge curve: the source lead of fb behind ref in each copy of the pfd and pump. The pfd sees about
# 20 ps less, because the ref path carries the larger load. Knees sit closest near the lock offset. The loop
# model's step response meets knees from about -10 to 170 ps of pfd error at tt, ss and ff, so the full curve
# ends one knee beyond them. Leaving out the copies at -250, -150 and -80 ps moved agreement_pct by 0.03,
# 0.01 and 0.17 points at tt, ss and ff through the time steps the copies shared, less than a 5 ps step
# moves it at tt (0.21)
CURVE_LEADS = (-40e-12, -10e-12, 10e-12, 25e-12, 40e-12, 55e-12, 80e-12, 130e-12, 190e-12, 260e-12)
CURVE_STEP = 10e-12
CURVE_START = 2e-9
CURVE_PERIOD = 8e-9
CURVE_EDGE = 100e-12

# 1 kohm of res_high_po (two 2 kohm units), and the filter's c2 plate, feed vctrl in the tuning deck
FEED_RESISTOR = "sky130_fd_pr__res_high_po w=0.35 l=1.82"
FEED_PLATE = "sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3"


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}n {value:.4f}" for time, value in points) + ")"


def code_sources(prefix, value, count, vdd):
    return [f"v{prefix}{index} {prefix}{index} 0 {vdd * bit:g}" for index, bit in enumerate(bits(value, count))]


def oscillator_lines(vdd, vctrl, dac, band_sources):
    """The vco parent with its output buffers, lane drivers and the divider's first stages as loads."""
    bank = " ".join(f"t{index}" for index in range(BANDS - 1))
    lines = [f"vdd vdd 0 {vdd:g}", f"vvco_en vco_en 0 {vdd:g}"]
    lines += code_sources("d", dac, 4, vdd) + band_sources
    lines += [f"xvco vdd 0 outp outn {vctrl} vco_en d0 d1 d2 d3 {bank} vco",
              "cw_outp outp 0 4f", "cw_outn outn 0 4f",
              "xbufp vdd 0 outp clk_out_p outbuf", "xbufn vdd 0 outn clk_out_n outbuf",
              "xlanep clk_out_p 0 0 vdd vdd lanep sky130_fd_sc_hd__clkbuf_16", "clanep lanep 0 50f",
              "xlanen clk_out_n 0 0 vdd vdd lanen sky130_fd_sc_hd__clkbuf_16", "clanen lanen 0 50f",
              "xcml vdd 0 vco_en outp outn cmlp cmln div_cml", "cw_cmlp cmlp 0 3f", "cw_cmln cmln 0 3f",
              "xconv vdd 0 vco_en cmlp cmln clk2g cml2cmos", "cw_clk2g clk2g 0 2f",
              "xdiv1 vdd 0 clk2g clk1g div_tspc", "cw_clk1g clk1g 0 2f"]
    return lines


# the lane driver on each outbuf is replaced by its input pin (clkbuf_16 pin A, liberty at tt)
LANE_PIN = "7.4f"


def without_lanes(lines):
    """Oscillator lines with each lane driver and its load replaced by the driver's input pin.

    The lane drivers sit behind outbuf's inverter chain. In a 30 ns run of band 3 at ff they moved the
    tank by 0.3 kHz and took 44 % of the CPU, so the model bench and the loop bench's tuning runs leave them out.
    """
    kept = []
    for line in lines:
        name = line.split()[0]
        if name.startswith("xlane"):
            kept.append(f"c{name[1:]} {line.split()[1]} 0 {LANE_PIN}")
        elif not name.startswith("clane"):
            kept.append(line)
    if len(kept) != len(lines) - 2:
        raise SimulationError("the oscillator lines do not hold two lane drivers with their loads")
    return kept


def tuning_schedule(bands, levels, start_ns=START_NS, level_ns=LEVEL_SETTLE_NS):
    """Segments (band, vctrl, settle start, measure start, stop) in ns, bands rising, serpentine over vctrl."""
    # a falling band code turns bank switches off and disturbs the bank's bias for tens of ns, so the
    # bands are always visited upwards
    segments = []
    time = 0.0
    previous = None
    for index, band in enumerate(sorted(bands)):
        for level in levels if index % 2 == 0 else levels[::-1]:
            settle = start_ns if previous is None else level_ns + (BAND_SETTLE_NS if band != previous else 0.0)
            segments.append((band, level, time, time + settle, time + settle + MEASURE_NS))
            time += settle + MEASURE_NS
            previous = band
    return segments


def tuning(corner, bands, vctrl_levels, dac=8, start_ns=START_NS, lanes=True, level_ns=LEVEL_SETTLE_NS):
    """Oscillator frequency (Hz) of each band at each vctrl level, in one ngspice run."""
    bands = [int(band) for band in bands]
    levels = [float(level) for level in vctrl_levels]
    if not bands or not levels or any(not 0 <= band < BANDS for band in bands):
        raise SimulationError(f"tuning needs bands in 0..{BANDS - 1} and at least one level")
    vdd = corner.vdd
    segments = tuning_schedule(bands, levels, start_ns, level_ns)

    source = [(0.0, segments[0][1])]
    for _, level, start, _, _ in segments[1:]:
        source += [(start, source[-1][1]), (start + EDGE_NS, level)]
    band_sources = []
    for bit in range(BANDS - 1):
        points = [(0.0, vdd if segments[0][0] > bit else 0.0)]
        for band, _, start, _, _ in segments[1:]:
            level = vdd if band > bit else 0.0
            if level != points[-1][1]:
                points += [(start, points[-1][1]), (start + EDGE_NS, level)]
        band_sources.append(f"vt{bit} t{bit} 0 {pwl(points)}")

    body = oscillator_lines(vdd, "vctrl", dac, band_sources)
    if not lanes:
        body = without_lanes(body)
    body += [f"vsource feed 0 {pwl(source)}",
             f"xfeed1 feed vctrl 0 {FEED_RESISTOR}", f"xfeed2 feed vctrl 0 {FEED_RESISTOR}",
             f"xplate vctrl 0 {FEED_PLATE}",
             f".ic v(outp)={vdd / 2 + KICK:g} v(outn)={vdd / 2 - KICK:g} v(vctrl)={segments[0][1]:g}"]
    stop = segments[-1][4]
    step = 1 / (50 * FMAX)
    control = (f"tran {step:.4e} {stop * 1e-9:.4e} 0 {step:.4e}\n"
               "let swing = v(outp) - v(outn)\n"
               "wrdata tuning.dat swing v(vctrl)")
    run(corner, "tuning", deck(corner, "oscillator tuning", "\n".join(body), control, parents=["vco"]))
    table = read_table(corner.dir / "tuning.dat")
    time, swing, vctrl = table["time"], table["swing"], table["v(vctrl)"]

    found = {}
    held = {}
    for band, level, _, start, stop in segments:
        window = (time >= start * 1e-9) & (time <= stop * 1e-9)
        held[(band, level)] = float(np.mean(vctrl[window]))
        if abs(held[(band, level)] - level) > HELD_OFFSET:
            raise SimulationError(f"tuning: vctrl at {held[(band, level)]:.4f} V for a level of {level:.4f} V "
                                  f"in band {band}")
        try:
            found[(band, level)] = settled_frequency(time, swing, start * 1e-9, stop * 1e-9, SETTLED_SHARE)
        except measure.MeasureError as error:
            raise SimulationError(f"tuning, band {band} at {level:.3f} V: {error}") from error

    # the varactor bias creeps after start-up, so the first point is taken again 10 ns earlier
    band, level, _, start, stop = segments[0]
    early = settled_frequency(time, swing, (start - START_CHECK_NS) * 1e-9, (stop - START_CHECK_NS) * 1e-9,
                              SETTLED_SHARE)
    if abs(found[(band, level)] - early) > START_SHARE * early:
        raise SimulationError(f"tuning: band {band} still moved {(found[(band, level)] - early) / 1e6:.2f} MHz "
                              f"in the last {START_CHECK_NS:.0f} ns of its start")

    # the varactor's rectified current holds vctrl a few mV off the source, so a band with several levels is
    # moved to the levels asked for along its own slope
    curves = {}
    for band in bands:
        values = np.array([found[(band, level)] for level in levels])
        measured = np.array([held[(band, level)] for level in levels])
        if len(levels) > 1:
            order = np.argsort(measured)
            slope = np.interp(levels, measured[order], np.gradient(values[order], measured[order]))
            values = values + slope * (np.array(levels) - measured)
        curves[band] = values
    return curves


def divider_lines(tag, vdd, frequency):
    """The divider parent driven by a sine pair, with the pfd and fb2 as loads and the latches preset."""
    lines = [f"vsource{tag}p source{tag}p 0 sin({vdd / 2:g} {DRIVE_AMPLITUDE:g} {frequency:.6e} 0 0 0)",
             f"vsource{tag}n source{tag}n 0 sin({vdd / 2:g} {DRIVE_AMPLITUDE:g} {frequency:.6e} 0 0 180)",
             f"rsource{tag}p source{tag}p in{tag}p {DRIVE_SOURCE}",
             f"rsource{tag}n source{tag}n in{tag}n {DRIVE_SOURCE}",
             f"cw_in{tag}p in{tag}p 0 4f", f"cw_in{tag}n in{tag}n 0 4f",
             f"xdivider{tag} vdd 0 vdd in{tag}p in{tag}n fb{tag} fb2{tag} divider",
             f"xpfd{tag} vdd 0 0 fb{tag} up{tag} upb{tag} dn{tag} dnb{tag} pfd",
             f"cfb2{tag} fb2{tag} 0 2f"]
    return lines + [".ic " + " ".join(f"v({node})={value:.4f}"
                                      for node, value in divider_presets(f"xdivider{tag}", vdd).items())]


def divider_presets(instance, vdd, cml_swing=0.4):
    """div_cml slave output high and the div_tspc state nodes so that fb first rises after eight clk2g edges."""
    nodes = {f"{instance}.xcml.mp": vdd, f"{instance}.cmlp": vdd,
             f"{instance}.xcml.mn": vdd - cml_swing, f"{instance}.cmln": vdd - cml_swing,
             f"{instance}.xconv.gp": 0.72 * vdd, f"{instance}.xconv.gn": 0.52 * vdd,
             f"{instance}.clk2g": 0.0}
    clock = False
    outputs = ["clk1g", "clk500m", "clk250m", "fb", "fb2"]
    for index, (state, output) in enumerate(zip((0, 0, 0, 1, 1), outputs), start=1):
        stage = f"{instance}.xdiv{index}"
        x, y = (False, not state) if clock else (not state, True)
        nodes.update({f"{stage}.x": vdd * x, f"{stage}.y": vdd * y, f"{stage}.state": vdd * state})
        if output not in ("fb", "fb2"):
            nodes[f"{instance}.{output}"] = 0.0 if state else vdd
        clock = not state
    return nodes


def divider_delay(corner, f_in_hz):
    """Delay from the input crossing that clocks a feedback edge to the fb rising edge at the pfd (s)."""
    vdd = corner.vdd
    second = f_in_hz * SECOND_FREQUENCY
    step = 1 / (50 * f_in_hz)
    runs = []
    # one deck a frequency, each stopped a quarter period after its last fb edge, because two dividers in
    # one deck cost half as much again as two decks
    for tag, frequency in (("a", f_in_hz), ("b", second)):
        stop = (DIVIDER_EDGES - 0.25) * RATIO / frequency
        body = [f"vdd vdd 0 {vdd:g}"] + divider_lines(tag, vdd, frequency)
        name = f"divider_delay_{tag}"
        control = (f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
                   f"let swing = v(in{tag}p) - v(in{tag}n)\nwrdata {name}.dat swing v(fb{tag})")
        run(corner, name, deck(corner, "divider delay", "\n".join(body), control, parents=["divider"]))
        table = read_table(corner.dir / f"{name}.dat")
        inputs = measure.crossings(table["time"], table["swing"], 0.0, "both")
        edges = measure.crossings(table["time"], table[f"v(fb{tag})"], vdd / 2, "rise")
        runs.append((inputs, edges))
    try:
        return divider_delay_from_runs(runs[0], runs[1], f_in_hz, second, skip=2)
    except measure.MeasureError as error:
        raise SimulationError(f"divider delay: {error}") from error


def buffer_delay(corner, load_lines, edge=50e-12):
    """Delay of the bench's kit buffer from its driving source's 50% point into the given load (s)."""
    vdd = corner.vdd
    period = 8e-9
    body = [f"vdd vdd 0 {vdd:g}",
            f"vsource source 0 pulse(0 {vdd:g} 1n {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})",
            "rsource source pad 50",
            "xbuffer pad 0 0 vdd vdd out sky130_fd_sc_hd__buf_2"] + load_lines("out")
    step = 2e-12
    control = f"tran {step:.4e} {2.5 * period:.4e} 0 {step:.4e}\nwrdata buffer_delay.dat v(source) v(out)"
    run(corner, "buffer_delay", deck(corner, "bench buffer delay", "\n".join(body), control))
    table = read_table(corner.dir / "buffer_delay.dat")
    try:
        return step_delay(table["time"], table["v(source)"], table["v(out)"], vdd / 2)
    except measure.MeasureError as error:
        raise SimulationError(f"buffer delay: {error}") from error


def vctrl_parts(corner):
    """The blocks on vctrl besides the filter: vco, cp and vmon, and vnear when the netlist holds it."""
    cells = set(re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(), re.M | re.I))
    return ("vco", "cp", "vmon") + (("vnear",) if "vnear" in cells else ())


def vctrl_capacitance(corner, band, vctrl, parts=None):
    """Capacitance on vctrl of everything but the loop filter, by .ac port admittance (F)."""
    vdd = corner.vdd
    parts = set(vctrl_parts(corner) if parts is None else parts)
    if not parts or parts - {"vco", "cp", "vmon", "vnear"}:
        raise SimulationError(f"vctrl parts must come from vco, cp, vmon and vnear, not {sorted(parts)}")
    body = [f"vdd vdd 0 {vdd:g}", f"vport vctrl 0 dc {vctrl:g} ac 1"]
    if "cp" in parts:
        body += [f"ven en 0 {vdd:g}", "vhold hold 0 0", "vup up 0 0", f"vupb upb 0 {vdd:g}",
                 "vdn dn 0 0", f"vdnb dnb 0 {vdd:g}"] + code_sources("tr", TRIM_CODE, 4, vdd)
        body.append("xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp")
    if "vmon" in parts:
        body += ["xvmon vdd 0 vctrl vlow vhigh vmon",
                 "xlow vlow 0 0 vdd vdd low_n sky130_fd_sc_hd__inv_1",
                 "xhigh vhigh 0 0 vdd vdd high_n sky130_fd_sc_hd__inv_1"]
    if "vnear" in parts:
        body += ["xvnear vdd 0 vctrl near_low near_high vnear",
                 "xnear_low near_low 0 0 vdd vdd near_low_n sky130_fd_sc_hd__inv_1",
                 "xnear_high near_high 0 0 vdd vdd near_high_n sky130_fd_sc_hd__inv_1"]
    parents = []
    if "vco" in parts:
        bank = [f"vt{bit} t{bit} 0 {vdd if band > bit else 0:g}" for bit in range(BANDS - 1)]
        body += oscillator_lines(vdd, "vctrl", 8, bank)[1:]
        parents = ["vco"]
    frequencies = [0.5e6, 1e6, 2e6]
    control = (f"ac lin 3 {frequencies[0]:g} {frequencies[-1]:g}\n"
               "let susceptance = -imag(i(vport))\nlet conductance = -real(i(vport))\n"
               "let hertz = real(frequency)\nwrdata vctrl_ac.dat hertz susceptance conductance")
    run(corner, "vctrl_ac", deck(corner, "vctrl port admittance", "\n".join(body), control, parents=parents))
    table = read_table(corner.dir / "vctrl_ac.dat")
    # near the low trip the port is about 10 % less capacitive at 2 MHz than at 0.5 MHz (tt), so the spread
    # allowed is wider than a plain capacitor needs and the mean stands for the loop's band
    try:
        return capacitance_fit(table["hertz"], table["susceptance"], spread=0.15)
    except measure.MeasureError as error:
        raise SimulationError(f"vctrl capacitance: {error}") from error


def pump_current(corner, trim, vctrl):
    """Static up and down currents into vctrl (A) at one trim code, or arrays for a list of codes."""
    vdd = corner.vdd
    codes = np.atleast_1d(np.asarray(trim, dtype=int))
    if codes.size == 0 or np.any((codes < 0) | (codes > 15)):
        raise SimulationError(f"trim codes must lie in 0..15, not {trim}")
    # the code is swept as a voltage and split into bits outside the pump
    split = [f"btr{index} tr{index} 0 v={vdd:g}*(floor(v(code)/{2 ** index}+0.01)"
             f"-2*floor(v(code)/{2 ** (index + 1)}+0.01))" for index in range(4)]
    body = [f"vdd vdd 0 {vdd:g}", "vcode code 0 0"] + split + [
        f"ven en 0 {vdd:g}", "vhold hold 0 0", f"vhigh high 0 {vdd:g}", "vlow low 0 0",
        f"vsource vsource 0 {vctrl:g}", f"vsink vsink 0 {vctrl:g}",
        "xsource vdd 0 en hold high low low high tr0 tr1 tr2 tr3 vsource cp",
        "xsink vdd 0 en hold low high high low tr0 tr1 tr2 tr3 vsink cp"]
    # only the codes asked for are swept, because every code step needs gmin stepping (about 0.4 s at ff)
    low, high = int(codes.min()), int(codes.max())
    control = f"dc vcode {low} {high} 1\nwrdata pump_dc.dat i(vsource) i(vsink)"
    run(corner, "pump_dc", deck(corner, "pump current", "\n".join(body), control))
    table = read_table(corner.dir / "pump_dc.dat")
    if not np.array_equal(np.rint(np.atleast_1d(table["v-sweep"])).astype(int), np.arange(low, high + 1)):
        raise SimulationError(f"pump_dc did not sweep the trim codes {low} to {high}")
    up = table["i(vsource)"][codes - low]
    down = -table["i(vsink)"][codes - low]
    if np.any(up <= 0) or np.any(down <= 0):
        raise SimulationError(f"pump currents are not positive: up {up}, down {down}")
    if np.ndim(trim) == 0:
        return float(up[0]), float(down[0])
    return up, down


def filter_values(corner):
    """Zero resistor, c1 and c2 of the lf cell from its port admittance (ohm, F, F)."""
    body = ["vport vctrl 0 dc 0.9 ac 1", "xlf vctrl 0 lf"]
    control = ("ac dec 10 1e3 1e10\n"
               "let susceptance = -imag(i(vport))\nlet conductance = -real(i(vport))\n"
               "let hertz = real(frequency)\nwrdata filter_ac.dat hertz conductance susceptance")
    run(corner, "filter_ac", deck(corner, "loop filter admittance", "\n".join(body), control))
    table = read_table(corner.dir / "filter_ac.dat")
    try:
        return filter_fit(table["hertz"], table["conductance"], table["susceptance"])
    except measure.MeasureError as error:
        raise SimulationError(f"loop filter: {error}") from error


def mim_plate(corner, farads):
    """Side (um) of a square cap_mim_m3_1 of the given capacitance at the corner, from two plates' .ac."""
    sides = (10.0, 30.0)
    body = []
    for index, side in enumerate(sides):
        body += [f"vport{index} port{index} 0 dc 0 ac 1",
                 f"xplate{index} port{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
    control = ("ac lin 1 1e6 1e6\nlet hertz = real(frequency)\n"
               "let small = -imag(i(vport0))\nlet large = -imag(i(vport1))\nwrdata mim_ac.dat hertz small large")
    run(corner, "mim_ac", deck(corner, "mim plate", "\n".join(body), control))
    table = read_table(corner.dir / "mim_ac.dat")
    values = [float(table[name][0] / (2 * np.pi * table["hertz"][0])) for name in ("small", "large")]

    # c = area a + perimeter p, so the square side solves a s^2 + 4 p s - c = 0
    matrix = np.array([[side ** 2, 4 * side] for side in sides])
    area, perimeter = np.linalg.solve(matrix, values)
    if not (area > 0 and farads > 0):
        raise SimulationError(f"mim plate fit gives {area:g} F/um2 for {farads:g} F")
    return float((-4 * perimeter + np.sqrt(16 * perimeter ** 2 + 4 * area * farads)) / (2 * area))


def vmon_trips(corner):
    """vctrl at which vlow falls and vhigh rises, with kit inverters as the logic's load (V)."""
    vdd = corner.vdd
    body = [f"vdd vdd 0 {vdd:g}", f"vctrl vctrl 0 {vdd / 2:g}", "xvmon vdd 0 vctrl vlow vhigh vmon",
            "xlow vlow 0 0 vdd vdd low_n sky130_fd_sc_hd__inv_1",
            "xhigh vhigh 0 0 vdd vdd high_n sky130_fd_sc_hd__inv_1"]
    control = f"dc vctrl 0 {vdd:g} 0.001\nwrdata vmon_dc.dat v(vlow) v(vhigh)"
    run(corner, "vmon_dc", deck(corner, "vmon trip points", "\n".join(body), control))
    table = read_table(corner.dir / "vmon_dc.dat")
    try:
        low = measure.trip_point(table["v-sweep"], table["v(vlow)"], vdd / 2, "fall")
        high = measure.trip_point(table["v-sweep"], table["v(vhigh)"], vdd / 2, "rise")
    except measure.MeasureError as error:
        raise SimulationError(f"vmon trips: {error}") from error
    return float(low), float(high)


def hold_resistance(corner, step=0.1):
    """Resistance from vctrl to the pump's hold divider with hold asserted (ohm)."""
    vdd = corner.vdd
    body = [f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}", f"vhold hold 0 {vdd:g}", "vup up 0 0", f"vupb upb 0 {vdd:g}",
            "vdn dn 0 0", f"vdnb dnb 0 {vdd:g}", f"vport vctrl 0 {vdd / 2:g}"] + code_sources("tr", TRIM_CODE, 4, vdd)
    body.append("xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp")
    control = f"dc vport {vdd / 2 - step:g} {vdd / 2 + step:g} {step:g}\nwrdata hold_dc.dat i(vport)"
    run(corner, "hold_dc", deck(corner, "hold path", "\n".join(body), control))
    table = read_table(corner.dir / "hold_dc.dat")
    if table["v-sweep"].size != 3:
        raise SimulationError("hold_dc did not sweep three points")
    resistance = -(table["v-sweep"][2] - table["v-sweep"][0]) / (table["i(vport)"][2] - table["i(vport)"][0])
    if not resistance > 0:
        raise SimulationError(f"hold path resistance {resistance:g} ohm")
    return float(resistance)


def read_run(path):
    """A wrdata table with repeated time points removed; the printed digits can merge very short steps."""
    table = read_table(path)
    keep = np.concatenate(([True], np.diff(table["time"]) > 0))
    return {name: values[keep] for name, values in table.items()}


def pump_curve(corner, vctrl, plate_side, leads=CURVE_LEADS, trim=TRIM_CODE, name="pump_curve",
               max_step=CURVE_STEP):
    """Net charge into vctrl a period against the pfd's error, and the pfd overlap, at a lock point.

    Each copy of the pfd and pump sees ref and fb through the settling run's buffers and loads and drives
    its own filter, vmon, vnear and varactor plate from vctrl, so the pump meets the same vctrl excursion
    in a pulse as in the loop. A 0 V source between pump and filter carries the charge.
    """
    vdd = corner.vdd
    period = CURVE_PERIOD
    with_near = "vnear" in vctrl_parts(corner)
    # Gmin and source stepping ran out of iterations at 1.40 V and trim 8 (tt), and the transient op that
    # ngspice falls back to drops the .ic presets, so vctrl started at 0 V. Three times the default
    # iteration limit finds the operating point, and a fall-back is taken as a failed run
    lines = [".options itl1=300", f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}", "vhold hold 0 0"]
    lines += code_sources("tr", trim, 4, vdd)
    presets = []
    for index, lead in enumerate(leads):
        for side, node, delay in (("r", "ref", max(0.0, -lead)), ("f", "fb", max(0.0, lead))):
            lines += [f"v{side}{index} {side}source{index} 0 pulse(0 {vdd:g} {CURVE_START + delay:.4e} "
                      f"{CURVE_EDGE:.4e} {CURVE_EDGE:.4e} {period / 2 - CURVE_EDGE:.6e} {period:.6e})",
                      f"r{side}{index} {side}source{index} {side}pad{index} 50",
                      f"x{side}buffer{index} {side}pad{index} 0 0 vdd vdd {node}{index} sky130_fd_sc_hd__buf_2"]
        lines += [f"xref2_{index} vdd 0 ref{index} ref2_{index} div_tspc", f"cw_ref{index} ref{index} 0 10f",
                  f"cref2_{index} ref2_{index} 0 2f",
                  f"xfb2_{index} vdd 0 fb{index} fb2_{index} div_tspc", f"cw_fb{index} fb{index} 0 5f",
                  f"cfb2_{index} fb2_{index} 0 2f",
                  f"xpfd{index} vdd 0 ref{index} fb{index} up{index} upb{index} dn{index} dnb{index} pfd",
                  f"xcp{index} vdd 0 en hold up{index} upb{index} dn{index} dnb{index} tr0 tr1 tr2 tr3 "
                  f"pump{index} cp",
                  f"vpump{index} pump{index} vctrl{index} 0",
                  f"xlf{index} vctrl{index} 0 lf",
                  f"xvmon{index} vdd 0 vctrl{index} vlow{index} vhigh{index} vmon",
                  f"cvlow{index} vlow{index} 0 2f", f"cvhigh{index} vhigh{index} 0 2f",
                  f"xvaractor{index} vctrl{index} 0 sky130_fd_pr__cap_mim_m3_1 w={plate_side:.3f} l={plate_side:.3f}"]
        if with_near:
            lines += [f"xvnear{index} vdd 0 vctrl{index} near_low{index} near_high{index} vnear",
                      f"cnear_low{index} near_low{index} 0 2f", f"cnear_high{index} near_high{index} 0 2f"]
        presets += [f"v(vctrl{index})={vctrl:.4f}", f"v(xlf{index}.mid)={vctrl:.4f}",
                    f"v(xpfd{index}.up_n)={vdd:.4f}", f"v(xpfd{index}.dn_n)={vdd:.4f}"]
    lines.append(".ic " + " ".join(presets))

    # the first period settles the pumps, the second is measured
    stop = CURVE_START + 2 * period
    saves = [f"{kind}({node}{index})" for index in range(len(leads))
             for kind, node in (("v", "ref"), ("v", "fb"), ("v", "up"), ("v", "dn"), ("i", "vpump"))]
    control = f"tran {CURVE_STEP:.4e} {stop:.6e} 0 {max_step:.4e}\nwrdata {name}.dat " + " ".join(saves)
    log = run(corner, name, deck(corner, "pump charge against the pfd error", "\n".join(lines), control))
    if "Transient op started" in log:
        raise SimulationError(f"{name}: no operating point, so the vctrl presets were not applied")
    table = read_run(corner.dir / f"{name}.dat")
    time = table["time"]
    errors, charges = [], []
    try:
        for index in range(len(leads)):
            error, charge = pulse_charge(time, table[f"v(ref{index})"], table[f"v(fb{index})"],
                                         table[f"i(vpump{index})"], vdd / 2, period)
            errors.append(error)
            charges.append(charge)

        # overlap from the copy that runs nearest the lock offset
        index = int(np.argmin(np.abs(charges)))
        errors, charges = charge_curve(errors, charges)
        late = time >= CURVE_START + period / 2
        overlap = pulse_overlap(time[late], table[f"v(up{index})"][late], table[f"v(dn{index})"][late], vdd / 2)
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from error
    return errors, charges, overlap


def curve_or_error(corner, vctrl, plate):
    # a failed curve costs only agreement_pct, so it is returned rather than raised
    try:
        return pump_curve(corner, vctrl, plate[1])
    except (SimulationError, measure.MeasureError) as error:
        return error
