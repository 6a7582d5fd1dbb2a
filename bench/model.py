"""Model bench: fits the loop model to the blocks at the corner, then bandwidth, margin and jitter."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import PchipInterpolator

from bench import blocks
from bench.spice import PARENTS, Corner, SimulationError, deck, figure, read_table, run
from bench.window import window_trips
import measure
from measure.loop import settled_frequency
from measure.model import (kick_charges, kick_shifts, noise_rms, nodeset_lines, operating_point, pfd_timing,
                           settling_constant, slope_at_crossings)
from model import jitter
from model.fit import bank_fit
from model.loop import BANDS, REFERENCES_HZ, lock_cases, lock_points, trim_table
from model.params import TRIM_CODES, LoopParams, ParamsError
from model.trim import TRIM_TABLE
from model.zdomain import LoopError, open_loop

PERIOD = 1 / 125e6
PFD_LEAD = 0.5e-9
PFD_CYCLES = 3
PFD_STEP = 5e-12
# the pfd can come up with a flip-flop set and take until about 3 ns to reset (ss), so the first reference
# edge waits for that, to avoid a lost edge or a run on the feedback-leading cycle
PFD_START = 6e-9
LOCK_HZ = 4.0e9

# tuning runs: two bands in full, one more at mid vctrl to check the bank fit
MEASURED_BANDS = (3, 12)
CHECK_BAND = 8
BANK_FIT_STEPS = 0.25
# the first point sets the slope at the low vmon trip, and a 30 ns start moved bw_min by 3 % (ff)
TUNING_START_NS = 50.0
LEVEL_SETTLE_NS = 10.0
# a falling band code turns bank switches off, and at ff band 8 then creeps by most of a step with a time
# constant near 40 ns, against well under 1 MHz after 10 ns for a rising code
BANK_RISE_SETTLE_NS = 10.0
BANK_FALL_SETTLE_NS = 40.0
TUNING_HELD_V = 0.03
HOLD_START = 50e-9
HOLD_RUN = 8e-6

# oscillator kicks: count, spacing in cycles, cycles left to settle, charge, pulse width
KICKS = 20
KICK_SPACING = 7
KICK_SETTLE = 3
KICK_CHARGE = 20e-15
KICK_WIDTH = 5e-12
# the settle also sets where the 20 kicks fall in the cycle: going from 20 to 10 ns moved them by 0.2 cycle,
# single gate sensitivities by up to 19 % and vco_pn_1mhz by 0.26 dB at ff, which is what 20 kicks resolve
OSC_SETTLE = 10e-9
STEPS_PER_CYCLE = 200

# noise analysis points
FLICKER_HZ = 1e5
FLICKER_REFERENCE_HZ = 1e7
SWEEP = "dec 10 1e4 1e8"
GATE_STEP = 1e-3



def log(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def ngspice_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(label, function, *args, **kwargs):
    start = ngspice_cpu()
    result = function(*args, **kwargs)
    log(f"cpu {label}: {ngspice_cpu() - start:.1f} s")
    return result


def tank_loads(lines):
    """Oscillator lines for the tuning runs: no lane drivers, and div_cml without the stages behind it.

    cml2cmos and the first div_tspc moved band 3 at ff by 46 kHz in the same 30 ns run and took a further
    19 % of the CPU. The kick run keeps them, since the divider's edge jitter is read at cml2cmos.
    """
    dropped = ("xconv", "cw_clk2g", "xdiv1", "cw_clk1g")
    kept = [line for line in blocks.without_lanes(lines) if line.split()[0] not in dropped]
    if len(kept) != len(lines) - 2 - len(dropped):
        raise SimulationError("the oscillator lines do not hold cml2cmos and div_tspc behind div_cml")
    return kept


def clock_source(name, node, vdd, delay):
    # 100 ohm source with 100 ps edges, buffered by a kit cell as the logic would be
    return [f"v{name} {name}_src 0 pulse(0 {vdd:g} {delay:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
            f"r{name} {name}_src {name}_pad 100",
            f"xb{name} {name}_pad 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2"]


def pfd_measure(corner, vctrl):
    """Delay from ref at the pfd to up, and the reset overlap, with the pump as load."""
    vdd = corner.vdd
    body = [f"vdd vdd 0 {vdd:g}"]
    body += clock_source("ref", "ref", vdd, PFD_START) + clock_source("fb", "fb", vdd, PFD_START + PFD_LEAD)
    body += ["xpfd vdd 0 ref fb up upb dn dnb pfd", f"ven en 0 {vdd:g}", "vhold hold 0 0"]
    body += blocks.code_sources("tr", blocks.TRIM_CODE, 4, vdd)
    body += ["xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp", f"vctrl vctrl 0 {vctrl:g}"]
    step = PFD_STEP
    control = (f"tran {step:.4e} {PFD_START + (PFD_CYCLES + 0.4) * PERIOD:.4e} 0 {step:.4e}\n"
               "wrdata pfd_timing.dat v(ref) v(up) v(dn)")
    run(corner, "pfd_timing", deck(corner, "pfd delay and reset overlap", "\n".join(body), control))
    table = read_table(corner.dir / "pfd_timing.dat")
    try:
        return pfd_timing(table["time"], table["v(ref)"], table["v(up)"], table["v(dn)"], vdd / 2)
    except measure.MeasureError as error:
        raise SimulationError(f"pfd timing: {error}") from error


def hold_constant(corner):
    """Time constant of the hold switch pulling the filter from 0 V towards vdd/2, taken on c1's node
    because vctrl itself follows the switch within nanoseconds while c1 holds the loop's state."""
    vdd = corner.vdd
    body = [f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}", f"vhold hold 0 pwl(0 0 {HOLD_START:.3e} 0 "
            f"{HOLD_START + 1e-9:.3e} {vdd:g})", "vup up 0 0", f"vupb upb 0 {vdd:g}", "vdn dn 0 0",
            f"vdnb dnb 0 {vdd:g}"] + blocks.code_sources("tr", blocks.TRIM_CODE, 4, vdd)
    body += ["xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp", "xlf vctrl 0 lf",
             "xvmon vdd 0 vctrl vlow vhigh vmon", ".ic v(vctrl)=0 v(xlf.mid)=0"]
    step = 2e-9
    control = f"tran {step:.3e} {HOLD_RUN:.3e} 0 {step:.3e} uic\nwrdata hold.dat v(xlf.mid)"
    run(corner, "hold", deck(corner, "hold switch settling", "\n".join(body), control))
    table = read_table(corner.dir / "hold.dat")
    try:
        tau, final = settling_constant(table["time"], table["v(xlf.mid)"], HOLD_START)
    except measure.MeasureError as error:
        raise SimulationError(f"hold settling: {error}") from error
    if abs(final - vdd / 2) > 0.05:
        raise SimulationError(f"hold settles vctrl at {final:.3f} V, not near vdd/2")
    return tau


def band_curve(corner, band, levels, check_band, check_level):
    """Frequencies of one band at each level (Hz) and the vctrl held at each (V), then the check band's
    frequency and held vctrl at check_level after a long settle, all in one run.

    vctrl reaches the tank through the same feed as the tuning deck of the block measurements.  The
    varactor's rectified current shifts it by some millivolts, so the held values are returned.
    """
    vdd = corner.vdd
    points = [(band, level) for level in levels] + [(check_band, check_level)]
    segments = []
    time = 0.0
    for index, (code, level) in enumerate(points):
        settle = TUNING_START_NS if index == 0 else LEVEL_SETTLE_NS
        if code != band:
            settle = BANK_RISE_SETTLE_NS if code > band else BANK_FALL_SETTLE_NS
        segments.append((code, level, time, time + settle, time + settle + blocks.MEASURE_NS))
        time += settle + blocks.MEASURE_NS
    source = [(0.0, levels[0])]
    for _, level, start, _, _ in segments[1:]:
        source += [(start, source[-1][1]), (start + blocks.EDGE_NS, level)]
    jump = segments[-1][2]
    bank = []
    for bit in range(BANDS - 1):
        before, after = (vdd if band > bit else 0.0), (vdd if check_band > bit else 0.0)
        bank.append(f"vt{bit} t{bit} 0 {blocks.pwl([(0.0, before), (jump, before), (jump + blocks.EDGE_NS, after)])}")
    body = tank_loads(blocks.oscillator_lines(vdd, "vctrl", 8, bank))
    body += [f"vsource feed 0 {blocks.pwl(source)}",
             f"xfeed1 feed vctrl 0 {blocks.FEED_RESISTOR}", f"xfeed2 feed vctrl 0 {blocks.FEED_RESISTOR}",
             f"xplate vctrl 0 {blocks.FEED_PLATE}",
             f".ic v(outp)={vdd / 2 + blocks.KICK:g} v(outn)={vdd / 2 - blocks.KICK:g} v(vctrl)={levels[0]:g}"]
    step = 1 / (50 * blocks.FMAX)
    name = f"band_{band}"
    control = (f"tran {step:.4e} {segments[-1][4] * 1e-9:.4e} 0 {step:.4e}\n"
               f"let swing = v(outp) - v(outn)\nwrdata {name}.dat swing v(vctrl)")
    run(corner, name, deck(corner, f"oscillator tuning, band {band}", "\n".join(body), control, parents=["vco"]))
    table = read_table(corner.dir / f"{name}.dat")
    frequencies, held = [], []
    for code, level, _, start, stop in segments:
        window = (table["time"] >= start * 1e-9) & (table["time"] <= stop * 1e-9)
        held.append(float(np.mean(table["v(vctrl)"][window])))
        if abs(held[-1] - level) > TUNING_HELD_V:
            raise SimulationError(f"band {code}: vctrl held at {held[-1]:.4f} V for a level of {level:.4f} V")
        try:
            frequencies.append(settled_frequency(table["time"], table["swing"], start * 1e-9, stop * 1e-9,
                                                 blocks.SETTLED_SHARE))
        except measure.MeasureError as error:
            raise SimulationError(f"band {code} at {level:.3f} V: {error}") from error
    return np.array(frequencies[:-1]), np.array(held[:-1]), frequencies[-1], held[-1]


def on_levels(frequencies, held, levels):
    """A measured curve moved from the held vctrl values onto the nominal levels."""
    order = np.argsort(held)
    if np.any(np.diff(held[order]) <= 0):
        raise SimulationError("two tuning points were held at the same vctrl")
    curve = PchipInterpolator(held[order], frequencies[order], extrapolate=True)
    return curve(np.asarray(levels))


def tuning_levels(vdd):
    return [round(value, 3) for value in np.linspace(0.3, vdd - 0.3, 7)]


def measure_blocks(corner):
    """LoopParams of the corner from short transistor runs of each block."""
    vdd = corner.vdd
    vlow, vhigh = timed("vmon_dc", blocks.vmon_trips, corner)
    log(f"vmon trips {vlow:.3f} and {vhigh:.3f} V")
    trips = timed("window_dc", window_trips, corner)
    log(f"vnear trips {trips['vnear_low']:.3f} and {trips['vnear_high']:.3f} V")

    r, c1, plate = timed("filter_ac", blocks.filter_values, corner)
    log(f"filter {r / 1e3:.2f} kohm, c1 {c1 * 1e12:.2f} pF, c2 plate {plate * 1e12:.3f} pF")

    up, down = timed("pump_dc", blocks.pump_current, corner, list(range(TRIM_CODES)), vdd / 2)
    icp = (up + down) / 2
    # the sweep at vdd/2 already holds the trim code's currents there
    currents = {vdd / 2: (float(up[blocks.TRIM_CODE]), float(down[blocks.TRIM_CODE]))}
    for level in (vlow, vhigh):
        currents[level] = timed("pump_dc", blocks.pump_current, corner, blocks.TRIM_CODE, level)
    mismatches = []
    for level in (vlow, vdd / 2, vhigh):
        source, sink = currents[level]
        mismatches.append((sink - source) / ((sink + source) / 2))
        log(f"pump at {level:.3f} V, trim {blocks.TRIM_CODE}: up {source * 1e6:.1f} uA, "
            f"down {sink * 1e6:.1f} uA")
    mismatch = float(measure.worst(mismatches))
    log("pump by trim (uA): " + " ".join(f"{value * 1e6:.0f}" for value in icp))

    divider = timed("divider_delay", blocks.divider_delay, corner, LOCK_HZ)
    pfd_delay, overlap = timed("pfd_timing", pfd_measure, corner, vdd / 2)
    log(f"divider delay {divider * 1e12:.0f} ps, pfd delay {pfd_delay * 1e12:.0f} ps, "
        f"overlap {overlap * 1e12:.0f} ps")

    levels = tuning_levels(vdd)
    measured = {}
    checks = []
    middle = len(levels) // 2
    # the measured bands side by side
    with ThreadPoolExecutor(len(MEASURED_BANDS)) as pool:
        runs = timed("bands", lambda: list(pool.map(
            lambda band: band_curve(corner, band, levels, CHECK_BAND, levels[middle]), MEASURED_BANDS)))
    for band, (frequencies, held, check, check_at) in zip(MEASURED_BANDS, runs):
        measured[band] = on_levels(frequencies, held, levels)
        checks.append((check, check_at))
        log(f"band {band:2d} held at " + " ".join(f"{value:.3f}" for value in held) + " V")
    for band in MEASURED_BANDS:
        log(f"band {band:2d} measured: " + " ".join(f"{value / 1e9:.4f}" for value in measured[band]) + " GHz")
    curves = bank_fit(MEASURED_BANDS, [measured[band] for band in MEASURED_BANDS], levels, BANDS)
    step = abs(curves[CHECK_BAND - 1][middle] - curves[CHECK_BAND][middle])
    # band 8 is read once after a jump down the bank and once after a jump up; the tank's slow bias
    # moves it with that history, so the fit is held to the mean of the two readings
    errors = []
    for check, check_at in checks:
        errors.append(float(on_levels(curves[CHECK_BAND], np.asarray(levels), [check_at])[0]) - check)
        log(f"band {CHECK_BAND} measured at {check / 1e9:.4f} GHz ({check_at:.3f} V), fitted "
            f"{errors[-1] / 1e6:+.2f} MHz ({errors[-1] / step:+.2f} step) away")
    error = float(np.mean(errors))
    log(f"band {CHECK_BAND}: fit {error / step:+.2f} step from the mean reading, readings "
        f"{abs(checks[0][0] - checks[1][0]) / step:.2f} step apart by history")
    if abs(error) > BANK_FIT_STEPS * step:
        raise SimulationError(f"bank fit misses band {CHECK_BAND} by {error / step:.2f} step")

    # vctrl load at the lock point nearest vdd/2 and at both trips; the largest counts, being the worst margin
    fitted = LoopParams(corner=corner.name, source="bank fit", vdd=vdd, vctrl_v=levels, band_hz=curves,
                        icp_a=list(icp), mismatch=mismatch, r_ohm=r, c1_f=c1, c2_f=plate, vlow_v=vlow,
                        vhigh_v=vhigh, delay_s=1e-9, overlap_s=0.0, hold_tau_s=1e-6)
    band, lock = oscillator_point(fitted, 125e6)
    loads = [timed("vctrl_ac", blocks.vctrl_capacitance, corner, band, level) for level in (vlow, lock, vhigh)]
    load = max(loads)
    log(f"vctrl load in band {band}: " + ", ".join(f"{value * 1e12:.3f} pF at {level:.3f} V"
                                                  for value, level in zip(loads, (vlow, lock, vhigh))))

    hold = timed("hold", hold_constant, corner)
    log(f"hold time constant {hold * 1e6:.3f} us")
    return LoopParams(corner=corner.name, source=f"signoff sim model --corner {corner.name}", vdd=vdd,
                      vctrl_v=levels, band_hz={code: list(curves[code]) for code in range(BANDS)},
                      icp_a=list(icp), mismatch=mismatch, r_ohm=r, c1_f=c1, c2_f=plate + load,
                      vlow_v=vlow, vhigh_v=vhigh, delay_s=divider + pfd_delay, overlap_s=overlap,
                      hold_tau_s=hold, vnear_low_v=trips["vnear_low"], vnear_high_v=trips["vnear_high"],
                      c2_vctrl_v=sorted((vlow, lock, vhigh)),
                      c2_by_vctrl_f=[plate + value for _, value in sorted(zip((vlow, lock, vhigh), loads))])


def evaluate(params, table, cases):
    results = []
    for band, fref, vctrl in cases:
        bandwidth, margin = open_loop(params, fref, band, table[band], vctrl)
        results.append((band, fref, vctrl, table[band], bandwidth, margin))
        log(f"band {band:2d} at {fref / 1e6:6.2f} MHz, vctrl {vctrl:.3f} V, trim {table[band]:2d}: "
            f"kvco {params.kvco(band, vctrl) / 1e6:5.1f} MHz/V, bandwidth {bandwidth / 1e6:.3f} MHz, "
            f"margin {margin:.1f} deg")
    return results


def main():
    corner = Corner()
    params = measure_blocks(corner)
    path = corner.dir / "loop_params.json"
    params.to_json(path)
    log(f"loop parameters in {path}")

    # the table the bring-up routine would write from this corner's fit
    fitted = trim_table(params, REFERENCES_HZ)
    log("trim table applied, fitted at this corner: " + " ".join(str(code) for code in fitted))
    log("datasheet table for comparison: " + " ".join(str(code) for code in TRIM_TABLE))
    cases = lock_cases(params)
    if not cases:
        raise LoopError("no band locks inside the vmon window at any reference")
    results = evaluate(params, fitted, cases)
    widths = [result[4] for result in results]
    margins = [result[5] for result in results]
    figure("bw_min_mhz", min(widths) / 1e6)
    figure("bw_max_mhz", max(widths) / 1e6)
    figure("pm_min_deg", min(margins))

    try:
        from tb.lock_time import LockTimeError, measure as lock_time, report as lock_report
        from tb.simulate import SimulationError as LogicSimulationError
    except ImportError as error:
        raise SimulationError(f"the lock time bench cannot be loaded: {error}") from error

    result = jitter_estimate(corner, params, fitted)
    write_noise_table(corner.dir / "phase_noise.txt", result)
    log("jitter is an estimate from .noise at bias points and the isf of charge kicks, not a noise transient")
    total = 0.0
    for name, density in result["shaped"].items():
        rms = jitter.integrate(result["grid"], density, jitter.BAND_LOW_HZ, result["grid"][-1])
        total += rms ** 2
        figure(f"jitter_{name}_fs", rms * 1e15)
    figure("jitter_ps", np.sqrt(total) * 1e12)
    figure("vco_pn_1mhz_dbc", result["pn"])
    figure("vco_fom_dbc", result["fom"])
    log(f"oscillator power {result['power'] * 1e3:.2f} mW at {result['f0'] / 1e9:.4f} GHz")
    log(f"ngspice cpu {ngspice_cpu():.1f} s")

    # lock of the logic around this corner's fit: cold starts, retries from both rails and a relock after a loss
    try:
        cases, failures = lock_time(path, corner.dir / "lock_time")
        case, seconds = lock_report(cases, failures, log)
    except (LockTimeError, LogicSimulationError, ValueError) as error:
        raise SimulationError(f"lock time: {error}") from error
    log(f"latest lock, the later of flag and settling: {seconds * 1e6:.3f} us ({case})")
    if failures:
        raise SimulationError(f"lock time: checks failed in {', '.join(failures)}")
    figure("lock_us", seconds * 1e6)



# netlist flattening, so that bench sources can reach nodes inside the oscillator

def subcircuits(*paths):
    found = {}
    for path in paths:
        lines = []
        for raw in open(path).read().splitlines():
            text = raw.split(";")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text.strip())
        name = None
        for line in lines:
            tokens = line.split()
            if tokens[0].lower() == ".subckt":
                name, ports, body = tokens[1], tokens[2:], []
            elif tokens[0].lower() == ".ends":
                if name is None:
                    raise SimulationError(f"{path}: .ends without .subckt")
                found[name] = (ports, body)
                name = None
            elif name is not None:
                body.append(tokens)
    return found


def flatten(cells, name, mapping, prefix):
    """Lines of subcircuit name with its ports mapped and its own nodes prefixed, recursively."""
    ports, body = cells[name]
    if len(ports) != len(mapping):
        raise SimulationError(f"{name} has {len(ports)} ports, {len(mapping)} given")
    nodes_of = dict(zip(ports, mapping))

    def node(label):
        if label in nodes_of:
            return nodes_of[label]
        return "0" if label in ("0", "gnd") else prefix + label

    lines = []
    for tokens in body:
        kind = tokens[0][0].lower()
        if kind == "x":
            settings = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
            model, terminals = tokens[settings - 1], tokens[1:settings - 1]
            if model in cells:
                lines += flatten(cells, model, [node(label) for label in terminals], f"{prefix}{tokens[0][1:]}_")
                continue
            lines.append(" ".join([f"x{prefix}{tokens[0][1:]}"] + [node(label) for label in terminals]
                                  + tokens[settings - 1:]))
        elif kind in "rclvi":
            lines.append(" ".join([f"{kind}{prefix}{tokens[0][1:]}", node(tokens[1]), node(tokens[2])]
                                  + tokens[3:]))
        else:
            raise SimulationError(f"cannot flatten the {name} line {' '.join(tokens)}")
    return lines


def mos_terminals(line):
    tokens = line.split()
    if tokens[0][0] != "x" or "fet" not in line:
        return None
    settings = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if settings != 6:
        return None
    return tokens[1:5]


def coupled_gates(lines, outputs=("outp", "outn"), fixed=("0", "vddo", "vctrl")):
    """MOS gate nodes joined to an oscillator output by a kit capacitor, each with whether it is a varactor.

    Ideal capacitors are left out, because an extracted netlist couples the outputs to many nearby nets
    through its wiring capacitors.
    """
    neighbours = set()
    for line in lines:
        tokens = line.split()
        if tokens[0][0] == "x" and "cap_mim" in line.lower():
            first, second = tokens[1], tokens[2]
            if first in outputs:
                neighbours.add(second)
            elif second in outputs:
                neighbours.add(first)
    neighbours -= set(fixed)
    gates = {}
    for line in lines:
        terminals = mos_terminals(line)
        if terminals and terminals[1] in neighbours:
            drain, gate, source, _ = terminals
            gates[gate] = gates.get(gate, False) or drain == source
    return gates


def oscillator_lines(corner, band, vctrl, supply="vddo"):
    """The vco, flattened, on its own supply, loaded by both outbufs (lane drivers as their input pins) and
    by div_cml and cml2cmos, where the divider's edge jitter is read."""
    vdd = corner.vdd
    cells = subcircuits(corner.netlist, PARENTS["vco"])
    if "vco" not in cells:
        raise SimulationError("no vco subcircuit to flatten")
    bank = [f"t{index}" for index in range(BANDS - 1)]
    core = flatten(cells, "vco", [supply, "0", "outp", "outn", "vctrl", "vco_en", "d0", "d1", "d2", "d3"] + bank,
                   "vco_")
    lines = [f"vdd vdd 0 {vdd:g}", f"v{supply} {supply} 0 {vdd:g}", f"ven vco_en 0 {vdd:g}",
             f"vctrl vctrl 0 dc {vctrl:.4f} ac 1"]
    lines += blocks.code_sources("d", 8, 4, vdd)
    lines += [f"vt{bit} t{bit} 0 {vdd if band > bit else 0:g}" for bit in range(BANDS - 1)]
    lines += core
    lines += ["cw_outp outp 0 4f", "cw_outn outn 0 4f",
              "xbufp vdd 0 outp clk_out_p outbuf", "xbufn vdd 0 outn clk_out_n outbuf",
              f"clanep clk_out_p 0 {blocks.LANE_PIN}", f"clanen clk_out_n 0 {blocks.LANE_PIN}",
              "xcml vdd 0 vco_en outp outn cmlp cmln div_cml", "cw_cmlp cmlp 0 3f", "cw_cmln cmln 0 3f",
              "xconv vdd 0 vco_en cmlp cmln clk2g cml2cmos", "cw_clk2g clk2g 0 2f"]
    return lines, coupled_gates(core)


def kick_run(corner, lines, gates, frequency, extra=()):
    """One transient of the free-running oscillator with KICKS charge kicks into outp, spread over a cycle."""
    vdd = corner.vdd
    period = 1 / frequency
    kicks = [OSC_SETTLE + (index * KICK_SPACING + index / KICKS) * period for index in range(KICKS)]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0, 0"]
    for kick in kicks:
        points += [f"{kick - KICK_WIDTH / 2:.6e}, 0", f"{kick:.6e}, {peak:.6e}", f"{kick + KICK_WIDTH / 2:.6e}, 0"]
    stop = kicks[-1] + KICK_SPACING * period
    # the pwl of a b source extends its last segment, so it ends on a flat one
    points.append(f"{stop + period:.6e}, 0")
    # A behavioural source, so that the kicks set no breakpoints: the tank stopped on "timestep too small"
    # at a corner of a pwl current source at ss and ff. Trap then samples each kick where it steps, and
    # the charge is read back through vkick rather than taken as KICK_CHARGE.
    body = lines + [f"bkick 0 kick i=pwl(time, {', '.join(points)})", "vkick kick outp 0",
                    f".ic v(outp)={vdd / 2 + 0.2:g} v(outn)={vdd / 2 - 0.2:g}"]
    step = period / STEPS_PER_CYCLE
    saved = " ".join(["v(outp)", "v(outn)", "i(vvddo)", "i(vkick)"] + [f"v({gate})" for gate in gates]
                     + list(extra))
    control = f"tran {step:.4e} {stop:.4e} {OSC_SETTLE / 2:.4e} {step:.4e}\nwrdata kicks.dat {saved}"
    run(corner, "kicks", deck(corner, "oscillator charge kicks", "\n".join(body), control))
    return read_table(corner.dir / "kicks.dat"), np.array(kicks)


def frozen_noise(corner, lines, gates, states, frequency):
    """Noise current into outp and outn, and d(current)/d(gate) of each core gate, with the outputs and
    coupled gates held at each state of the cycle.  KLU is left off because it breaks .noise."""
    names = ["outp", "outn"] + list(gates)
    sources = [f"vf_{node} {node}_held 0 dc 0{' ac 1' if node == 'outp' else ''}" for node in names]
    # every held node is reached through a zero-volt probe so that lines keep their node names
    probes = [f"vh_{node} {node} {node}_held dc 0" for node in names]
    body = lines + sources + probes + ["hmp mp 0 vh_outp 1", "hmn mn 0 vh_outn 1"]

    # from scratch every operating point at ff needs gmin stepping (about 2 s each, 240 of them), so the
    # first state is solved once and its node voltages start every later analysis
    held = [f"alter vf_{node} dc={states[0][node]:.6f}" for node in names]
    run(corner, "frozen_op", deck(corner, "oscillator held at the first state", "\n".join(body),
                                  "\n".join(held + ["op", "print all > frozen_op.txt"])))
    try:
        start = nodeset_lines(operating_point((corner.dir / "frozen_op.txt").read_text()),
                              skip=set(names) | {f"{node}_held" for node in names})
    except (OSError, measure.MeasureError) as error:
        raise SimulationError(f"frozen operating point: {error}") from error
    body += start

    core = [gate for gate, is_varactor in gates.items() if not is_varactor]
    control = []
    for index, state in enumerate(states):
        for node in names:
            control.append(f"alter vf_{node} dc={state[node]:.6f}")
        for output in ("mp", "mn"):
            # one frequency an analysis, so that the spectrum is the current plot when it is written
            for point, tag in ((frequency, "white"), (FLICKER_HZ, "low"), (FLICKER_REFERENCE_HZ, "middle")):
                control.append(f"noise v({output}) vf_outp lin 1 {point:.6e} {point:.6e}")
                control.append(f"wrdata frozen_{index}_{output}_{tag}.dat onoise_spectrum")
        for gate in core:
            level = state[gate]
            control.append(f"dc vf_{gate} {level - GATE_STEP:.6f} {level + 1.5 * GATE_STEP:.6f} {GATE_STEP:.6f}")
            control.append(f"wrdata frozen_{index}_{gate}_gain.dat i(vh_outp) i(vh_outn)")
    run(corner, "frozen_noise", deck(corner, "oscillator noise at the cycle's bias points", "\n".join(body),
                                     "\n".join(control)))
    results = []
    for index in range(len(states)):
        entry = {}
        for output in ("mp", "mn"):
            values = []
            for tag in ("white", "low", "middle"):
                table = read_table(corner.dir / f"frozen_{index}_{output}_{tag}.dat")["onoise_spectrum"]
                if table.size != 1:
                    raise SimulationError(f"frozen noise {tag} at state {index} has {table.size} points")
                values.append(float(table[0]) ** 2)
            entry[output] = tuple(values)
        for gate in core:
            table = read_table(corner.dir / f"frozen_{index}_{gate}_gain.dat")
            # the probe current flows from the node into the held source, which is what the circuit injects
            if table["i(vh_outp)"].size != 3:
                raise SimulationError(f"gate sweep of {gate} at state {index} has the wrong number of points")
            span = table["v-sweep"][2] - table["v-sweep"][0]
            entry[gate] = tuple((table[key][2] - table[key][0]) / span for key in ("i(vh_outp)", "i(vh_outn)"))
        results.append(entry)
    return results


def bias_noise(corner, lines, gates):
    """Noise voltage density (V^2/Hz) on each coupled gate at the oscillator's dc point."""
    control = []
    for plot, gate in enumerate(gates, start=1):
        control += [f"noise v({gate}) vctrl {SWEEP}", f"setplot noise{2 * plot - 1}",
                    f"wrdata bias_{gate}.dat onoise_spectrum"]
    run(corner, "bias_noise", deck(corner, "oscillator bias network noise", "\n".join(lines), "\n".join(control)))
    found = {}
    for gate in gates:
        table = read_table(corner.dir / f"bias_{gate}.dat")
        found[gate] = (table["frequency"], table["onoise_spectrum"] ** 2)
    return found


def pump_noise(corner, trim, vctrl):
    """Output noise current density (A^2/Hz) of the pump with both sources on, into vctrl held at lock."""
    vdd = corner.vdd
    body = [f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}", "vhold hold 0 0", f"vup up 0 {vdd:g}", "vupb upb 0 0",
            f"vdn dn 0 {vdd:g}", "vdnb dnb 0 0"] + blocks.code_sources("tr", trim, 4, vdd)
    body += ["xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp", f"vf held 0 dc {vctrl:.4f} ac 1",
             "vh vctrl held dc 0", "hm m 0 vh 1"]
    control = f"noise v(m) vf {SWEEP}\nsetplot noise1\nwrdata pump_noise.dat onoise_spectrum"
    run(corner, "pump_noise", deck(corner, "pump noise, both sources on", "\n".join(body), control))
    table = read_table(corner.dir / "pump_noise.dat")
    return table["frequency"], table["onoise_spectrum"] ** 2


def filter_noise(corner, vctrl):
    """Open-circuit noise voltage density (V^2/Hz) of the loop filter at vctrl."""
    # the inductor only sets the dc point: it is noiseless and open at the analysis frequencies
    body = ["xlf vctrl 0 lf", f"vset set 0 dc {vctrl:.4f} ac 1", "lset set vctrl 1e6"]
    control = f"noise v(vctrl) vset {SWEEP}\nsetplot noise1\nwrdata filter_noise.dat onoise_spectrum"
    run(corner, "filter_noise", deck(corner, "loop filter noise", "\n".join(body), control))
    table = read_table(corner.dir / "filter_noise.dat")
    return table["frequency"], table["onoise_spectrum"] ** 2


def stage_gates(corner, cell, mapping, inputs, prefix):
    """A kit-device cell flattened, and its gate nodes that the inputs reach through a capacitor."""
    lines = flatten(subcircuits(corner.netlist), cell, mapping, prefix)
    gates = sorted(coupled_gates(lines, outputs=inputs, fixed=("0", "vdd")))
    if not gates or len(gates) > 2:
        raise SimulationError(f"{cell}: {len(gates)} input gates found behind coupling capacitors")
    return lines, gates


def gate_noise(corner, name, lines, gates, high):
    """rms noise voltage (V) on the input gate, or across the two input gates, from 1 MHz to high."""
    output = f"v({gates[0]})" if len(gates) == 1 else f"v({gates[0]},{gates[1]})"
    control = f"noise {output} vin dec 20 1e6 {2 * high:.4e}\nsetplot noise1\nwrdata {name}_noise.dat onoise_spectrum"
    run(corner, f"{name}_noise", deck(corner, f"{name} input gate noise", "\n".join(lines), control))
    table = read_table(corner.dir / f"{name}_noise.dat")
    try:
        return noise_rms(table["frequency"], table["onoise_spectrum"], 1e6, high)
    except measure.MeasureError as error:
        raise SimulationError(f"{name} noise: {error}") from error


def loglog(frequency, density, grid):
    """density (positive) at grid, interpolated on log axes, straight beyond the ends."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency[0] > grid[0] * (1 + 1e-6) or frequency[-1] < grid[-1] * (1 - 1e-6):
        raise SimulationError("a noise analysis does not cover the jitter band")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def oscillator_point(params, fref):
    """The band whose lock point at fref lies nearest vdd/2, and that lock point."""
    points = [(band, lock_points(params, fref, band)) for band in params.bands]
    points = [(band, vctrl) for band, vctrl in points if vctrl is not None]
    if not points:
        raise LoopError(f"no band locks at {fref / 1e6:.1f} MHz")
    return min(points, key=lambda point: abs(point[1] - params.vdd / 2))


def jitter_estimate(corner, params, table, fref=125e6):
    """Output time-noise density by source at the lock point nearest vdd/2, and the oscillator's figures."""
    band, vctrl = oscillator_point(params, fref)
    trim = table[band]
    kvco = params.kvco(band, vctrl)
    icp = params.icp_a[trim]
    log(f"jitter at band {band}, vctrl {vctrl:.3f} V, trim {trim}, fref {fref / 1e6:.1f} MHz")

    # oscillator: isf from the kicks, noise at the cycle's bias points
    lines, gates = oscillator_lines(corner, band, vctrl)
    log("coupled gates: " + ", ".join(f"{gate}{' (varactor)' if varactor else ''}"
                                     for gate, varactor in gates.items()))
    vdd = corner.vdd
    buffer_lines, buffer_gates = stage_gates(corner, "outbuf", ["vdd", "0", "in", "stage_out"], ("in",), "b_")
    converter_lines, converter_gates = stage_gates(corner, "cml2cmos", ["vdd", "0", "vdd", "inp", "inn", "stage_out"],
                                                   ("inp", "inn"), "c_")
    probes = ([f"v(xbufp.{gate[2:]})" for gate in buffer_gates]
              + [f"v(xconv.{gate[2:]})" for gate in converter_gates] + ["v(cmlp)", "v(cmln)"])
    data, kicks = timed("kicks", kick_run, corner, lines, gates, params.frequency(band, vctrl), probes)
    time = data["time"]
    swing = data["v(outp)"] - data["v(outn)"]
    crossings = measure.crossings(time, swing, 0.0, "rise")
    crossings = crossings[crossings > OSC_SETTLE / 2]
    period = float(np.median(np.diff(crossings[crossings > kicks[0]])))
    f0 = 1 / period
    shifts, phases = kick_shifts(crossings, kicks, KICK_SETTLE * period)
    charges = kick_charges(time, data["i(vkick)"], kicks, KICK_WIDTH)
    log(f"kick charge {np.min(charges) * 1e15:.2f} to {np.max(charges) * 1e15:.2f} fC against "
        f"{KICK_CHARGE * 1e15:.0f} fC nominal")
    isf_p = shifts / charges
    isf_n = jitter.periodic_shift(phases, isf_p, 0.5)
    window = time > kicks[0]
    power = abs(float(np.mean(data["i(vvddo)"][window]))) * corner.vdd
    log(f"oscillator {f0 / 1e9:.4f} GHz, {power * 1e3:.2f} mW on its own supply, isf rms "
        f"{np.sqrt(jitter.cycle_mean(phases, isf_p ** 2)):.2f} fs/fC")

    states = []
    for kick in kicks:
        state = {node: float(np.interp(kick, time, data[f"v({node})"])) for node in ["outp", "outn"] + list(gates)}
        states.append(state)
    frozen = timed("frozen_noise", frozen_noise, corner, lines, gates, states, f0)
    white_p = np.array([entry["mp"][0] for entry in frozen])
    white_n = np.array([entry["mn"][0] for entry in frozen])
    share = 1 - FLICKER_HZ / FLICKER_REFERENCE_HZ
    flicker_p = np.array([max(entry["mp"][1] - entry["mp"][2], 0.0) / share for entry in frozen])
    flicker_n = np.array([max(entry["mn"][1] - entry["mn"][2], 0.0) / share for entry in frozen])
    diffusion = jitter.isf_diffusion(phases, isf_p, white_p) + jitter.isf_diffusion(phases, isf_n, white_n)
    flicker_rate = (jitter.upconverted_gain(phases, isf_p, flicker_p) ** 2
                    + jitter.upconverted_gain(phases, isf_n, flicker_n) ** 2)

    grid = jitter.frequency_grid(fref)
    sources = {}
    sources["oscillator"] = (jitter.random_walk(grid, diffusion)
                             + jitter.rate_noise(grid, flicker_rate * FLICKER_HZ / grid))

    # bias network: gate noise at the dc point, through each gate's frequency sensitivity
    bias = timed("bias_noise", bias_noise, corner, lines, gates)
    rate = np.zeros_like(grid)
    varactor = [gate for gate, is_varactor in gates.items() if is_varactor]
    core = [gate for gate, is_varactor in gates.items() if not is_varactor]
    for gate in core:
        into_p = np.array([entry[gate][0] for entry in frozen])
        into_n = np.array([entry[gate][1] for entry in frozen])
        sensitivity = jitter.cycle_mean(phases, isf_p * into_p + isf_n * into_n)
        log(f"gate {gate}: {sensitivity * f0 / 1e6:.1f} MHz/V")
        rate += sensitivity ** 2 * loglog(*bias[gate], grid)
    if varactor:
        # the varactor gates share their bias, so their noise is taken as one voltage against vctrl
        rate += (kvco / f0) ** 2 * np.mean([loglog(*bias[gate], grid) for gate in varactor], axis=0)
    sources["bias"] = jitter.rate_noise(grid, rate)
    free_running = sources["oscillator"] + sources["bias"]

    reference_shaping, oscillator_shaping = jitter.loop_shaping(params, fref, icp, kvco, grid, params.c2_at(vctrl))
    shaped = {name: density * oscillator_shaping for name, density in sources.items()}

    filter_density = loglog(*timed("filter_noise", filter_noise, corner, vctrl), grid)
    shaped["filter"] = jitter.rate_noise(grid, (kvco / f0) ** 2 * filter_density) * oscillator_shaping

    pump_density = loglog(*timed("pump_noise", pump_noise, corner, trim, vctrl), grid)
    duty = params.overlap_s * fref
    pump_white = float(np.min(pump_density))
    shaped["pump"] = (jitter.pulsed_density(pump_density, pump_white, duty) * (1 / (fref * icp)) ** 2
                      * reference_shaping)

    # edge jitter of the first stage of the divider and of the buffer: gate noise over the gate's slope
    swing = data[probes[0]]
    buffer_rms = timed("buffer_noise", gate_noise, corner, "buffer", [f"vdd vdd 0 {vdd:g}", f"vin in 0 dc {vdd / 2:g} ac 1"] + buffer_lines
                            + ["xlane stage_out 0 0 vdd vdd lane sky130_fd_sc_hd__clkbuf_16", "clane lane 0 50f"],
                            buffer_gates, f0)
    buffer = buffer_rms / slope_at_crossings(time, swing, float(np.mean(swing[window])), kicks[0])
    common = float(np.mean(0.5 * (data["v(cmlp)"] + data["v(cmln)"])[window]))
    swing = data[probes[1]] - data[probes[2]]
    converter_rms = timed("divider_noise", gate_noise, corner, "divider", [f"vdd vdd 0 {vdd:g}", f"vin inp 0 dc {common:.4f} ac 1",
                                                   f"vbalance inn 0 dc {common:.4f}"] + converter_lines
                               + ["xload vdd 0 stage_out load div_tspc"], converter_gates, f0 / 2)
    divider = converter_rms / slope_at_crossings(time, swing, 0.0, kicks[0])
    shaped["divider"] = np.full_like(grid, jitter.sampled_white(fref, divider)) * reference_shaping
    shaped["buffer"] = np.full_like(grid, jitter.sampled_white(f0, buffer))
    log(f"edge jitter: cml2cmos {divider * 1e15:.1f} fs ({converter_rms * 1e6:.0f} uV), "
        f"outbuf {buffer * 1e15:.1f} fs ({buffer_rms * 1e6:.0f} uV)")

    offset = 1e6
    pn = float(jitter.phase_noise_dbc(f0, np.interp(offset, grid, free_running)))
    return dict(grid=grid, shaped=shaped, free_running=free_running, f0=f0, power=power, pn=pn,
                fom=jitter.figure_of_merit(pn, f0, offset, power))


def write_noise_table(path, result):
    names = list(result["shaped"])
    columns = [result["grid"], jitter.phase_noise_dbc(result["f0"], result["free_running"])]
    columns += [jitter.phase_noise_dbc(result["f0"], np.maximum(result["shaped"][name], 1e-60)) for name in names]
    total = sum(result["shaped"].values())
    columns.append(jitter.phase_noise_dbc(result["f0"], total))
    header = " ".join(["offset_hz", "free_running"] + names + ["locked"])
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ParamsError, LoopError, jitter.JitterError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
