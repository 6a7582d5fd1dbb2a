"""Random jitter of the locked loop, estimated from .noise and the ISF of charge kicks at chosen lock cases."""

import resource
import sys
import time as clock
from functools import partial

import numpy as np

from bench import blocks
from bench.spice import PARENTS, SimulationError, deck, figure, in_folder, read_table, run, side_by_side
import measure
from measure.model import kick_charges, kick_shifts, noise_rms, nodeset_lines, operating_point, slope_at_crossings
from model import jitter
from model.loop import BANDS, lock_points
from model.zdomain import LoopError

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

# the oscillator points, and then the lock cases' own runs (pump and filter noise), side by side
WORKERS = 3
# the row integrates to 62.5 MHz, and no further than half the reference, where the sampled loop ends
BAND_HIGH_HZ = 62.5e6
PN_OFFSET_HZ = 1e6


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


def frozen_noise(corner, lines, gates, states, frequency, weights):
    """Noise of the current into outp and into outn, and of their ISF-weighted sum isf_p i_p + isf_n i_n
    from one analysis, and d(current)/d(gate) of each core gate, with the outputs and coupled gates held
    at each state of the cycle.  KLU is left off because it breaks .noise."""
    names = ["outp", "outn"] + list(gates)
    sources = [f"vf_{node} {node}_held 0 dc 0{' ac 1' if node == 'outp' else ''}" for node in names]
    # every held node is reached through a zero-volt probe so that lines keep their node names
    probes = [f"vh_{node} {node} {node}_held dc 0" for node in names]
    body = lines + sources + probes + ["hmp mp 0 vh_outp 1", "hmn mn 0 vh_outn 1",
                                       "hwp wsum wsum_n vh_outp 1", "hwn wsum_n 0 vh_outn 1"]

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
    for index, (state, (weight_p, weight_n)) in enumerate(zip(states, weights, strict=True)):
        for node in names:
            control.append(f"alter vf_{node} dc={state[node]:.6f}")
        # the weights are the isf in s/C, so the sum's density is that of the edge-time rate (1/Hz)
        control += [f"alter hwp gain={weight_p:.6e}", f"alter hwn gain={weight_n:.6e}"]
        for output in ("mp", "mn", "wsum"):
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
        for output in ("mp", "mn", "wsum"):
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


def weighted_sum(name, weights):
    """Noiseless controlled sources whose last node carries the sum of weight times gate voltage."""
    lines, previous = [], "0"
    for index, (gate, weight) in enumerate(weights.items()):
        node = f"{name}_{index}"
        lines.append(f"e{name}_{index} {node} {previous} {gate} 0 {weight:.6e}")
        previous = node
    return lines, previous


def bias_noise(corner, lines, gates, sensitivities, varactor_weight):
    """Noise voltage density (V^2/Hz) on each coupled gate at the oscillator's dc point, and three sums, each
    from a single analysis so that gates that share a bias node add as they should: the core gates weighted
    by their sensitivities (1/V, giving the edge-time rate density), the varactor gates' mean, and the
    core sum plus varactor_weight (Kvco/f0 at the point) times that mean."""
    core, core_node = weighted_sum("core", sensitivities)
    varactors = [gate for gate, is_varactor in gates.items() if is_varactor]
    mean, mean_node = weighted_sum("varactor", {gate: 1 / len(varactors) for gate in varactors})
    both, both_node = weighted_sum("both", {core_node: 1.0, mean_node: varactor_weight})
    outputs = {gate: gate for gate in gates}
    if sensitivities:
        outputs["core_sum"] = core_node
    if varactors:
        outputs["varactor_mean"] = mean_node
    if sensitivities and varactors:
        outputs["core_varactor"] = both_node
    else:
        both = []
    control = []
    for plot, (name, node) in enumerate(outputs.items(), start=1):
        control += [f"noise v({node}) vctrl {SWEEP}", f"setplot noise{2 * plot - 1}",
                    f"wrdata bias_{name}.dat onoise_spectrum"]
    run(corner, "bias_noise", deck(corner, "oscillator bias network noise", "\n".join(lines + core + mean + both),
                                   "\n".join(control)))
    found = {}
    for name in outputs:
        table = read_table(corner.dir / f"bias_{name}.dat")
        found[name] = (table["frequency"], table["onoise_spectrum"] ** 2)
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


def point_noise(corner, params, band, vctrl):
    """The free-running oscillator's own noise at one band and vctrl: the isf from the kicks, the noise at
    the cycle's bias points, the bias network, and the edge jitter of the stages that it drives."""
    lines, gates = oscillator_lines(corner, band, vctrl)
    vdd = corner.vdd
    buffer_lines, buffer_gates = stage_gates(corner, "outbuf", ["vdd", "0", "in", "stage_out"], ("in",), "b_")
    converter_lines, converter_gates = stage_gates(corner, "cml2cmos", ["vdd", "0", "vdd", "inp", "inn", "stage_out"],
                                                   ("inp", "inn"), "c_")
    probes = ([f"v(xbufp.{gate[2:]})" for gate in buffer_gates]
              + [f"v(xconv.{gate[2:]})" for gate in converter_gates] + ["v(cmlp)", "v(cmln)"])
    data, kicks = kick_run(corner, lines, gates, params.frequency(band, vctrl), probes)
    time = data["time"]
    swing = data["v(outp)"] - data["v(outn)"]
    crossings = measure.crossings(time, swing, 0.0, "rise")
    crossings = crossings[crossings > OSC_SETTLE / 2]
    period = float(np.median(np.diff(crossings[crossings > kicks[0]])))
    f0 = 1 / period
    shifts, phases = kick_shifts(crossings, kicks, KICK_SETTLE * period)
    charges = kick_charges(time, data["i(vkick)"], kicks, KICK_WIDTH)
    isf_p = shifts / charges
    isf_n = jitter.periodic_shift(phases, isf_p, 0.5)
    window = time > kicks[0]
    power = abs(float(np.mean(data["i(vvddo)"][window]))) * vdd
    notes = [f"kick charge {np.min(charges) * 1e15:.2f} to {np.max(charges) * 1e15:.2f} fC against "
             f"{KICK_CHARGE * 1e15:.0f} fC nominal",
             f"oscillator {f0 / 1e9:.4f} GHz, {power * 1e3:.2f} mW on its own supply, isf rms "
             f"{np.sqrt(jitter.cycle_mean(phases, isf_p ** 2)):.2f} fs/fC",
             "coupled gates: " + ", ".join(f"{gate}{' (varactor)' if varactor else ''}"
                                           for gate, varactor in gates.items())]

    states = [{node: float(np.interp(kick, time, data[f"v({node})"])) for node in ["outp", "outn"] + list(gates)}
              for kick in kicks]
    frozen = frozen_noise(corner, lines, gates, states, f0, list(zip(isf_p, isf_n)))
    white = {output: np.array([entry[output][0] for entry in frozen]) for output in ("mp", "mn", "wsum")}
    share = 1 - FLICKER_HZ / FLICKER_REFERENCE_HZ
    flicker = {output: np.array([max(entry[output][1] - entry[output][2], 0.0) / share for entry in frozen])
               for output in ("mp", "mn", "wsum")}
    diffusion = jitter.weighted_diffusion(phases, white["wsum"])
    amplitude = jitter.summed_amplitude(isf_p, isf_n, flicker["mp"], flicker["mn"], flicker["wsum"])
    flicker_rate = jitter.cycle_mean(phases, amplitude) ** 2
    # the same runs summed as if outp and outn were independent, for the log
    apart_diffusion = (jitter.isf_diffusion(phases, isf_p, white["mp"])
                       + jitter.isf_diffusion(phases, isf_n, white["mn"]))
    apart_flicker = (jitter.upconverted_gain(phases, isf_p, flicker["mp"]) ** 2
                     + jitter.upconverted_gain(phases, isf_n, flicker["mn"]) ** 2)
    notes.append(f"outp and outn as one weighted sum: diffusion {diffusion:.3e} s^2/s and flicker gain "
                 f"{flicker_rate:.3e} /Hz, against {apart_diffusion:.3e} and {apart_flicker:.3e} summed apart")

    # bias network: gate noise at the dc point, through each gate's frequency sensitivity
    sensitivities = {}
    for gate, is_varactor in gates.items():
        if is_varactor:
            continue
        into_p = np.array([entry[gate][0] for entry in frozen])
        into_n = np.array([entry[gate][1] for entry in frozen])
        sensitivities[gate] = jitter.cycle_mean(phases, isf_p * into_p + isf_n * into_n)
        notes.append(f"gate {gate}: {sensitivities[gate] * f0 / 1e6:.1f} MHz/V")
    # a varactor gate moves the frequency against vctrl, which sets its other plate, so its rate has
    # the sign of +Kvco/f0 in the convention of the core sensitivities (positive when edges come later)
    kvco = float(params.kvco(band, vctrl))
    varactor_weight = kvco / f0
    bias = bias_noise(corner, lines, gates, sensitivities, varactor_weight)

    # edge jitter of the first stage of the divider and of the buffer: gate noise over the gate's slope
    swing = data[probes[0]]
    buffer_rms = gate_noise(corner, "buffer", [f"vdd vdd 0 {vdd:g}", f"vin in 0 dc {vdd / 2:g} ac 1"] + buffer_lines
                            + ["xlane stage_out 0 0 vdd vdd lane sky130_fd_sc_hd__clkbuf_16", "clane lane 0 50f"],
                            buffer_gates, f0)
    buffer = buffer_rms / slope_at_crossings(time, swing, float(np.mean(swing[window])), kicks[0])
    common = float(np.mean(0.5 * (data["v(cmlp)"] + data["v(cmln)"])[window]))
    swing = data[probes[1]] - data[probes[2]]
    converter_rms = gate_noise(corner, "divider", [f"vdd vdd 0 {vdd:g}", f"vin inp 0 dc {common:.4f} ac 1",
                                                   f"vbalance inn 0 dc {common:.4f}"] + converter_lines
                               + ["xload vdd 0 stage_out load div_tspc"], converter_gates, f0 / 2)
    divider = converter_rms / slope_at_crossings(time, swing, 0.0, kicks[0])
    notes.append(f"edge jitter: cml2cmos {divider * 1e15:.1f} fs ({converter_rms * 1e6:.0f} uV), "
                 f"outbuf {buffer * 1e15:.1f} fs ({buffer_rms * 1e6:.0f} uV)")

    point = dict(band=band, vctrl=vctrl, f0=f0, power=power, diffusion=diffusion, flicker_rate=flicker_rate,
                 apart_diffusion=apart_diffusion, apart_flicker_rate=apart_flicker, bias=bias,
                 sensitivities=sensitivities, varactor_weight=varactor_weight, divider=divider, buffer=buffer,
                 notes=notes)
    grid = np.geomspace(1e4, 1e7, 61)
    free_running = free_running_noise(point, grid, kvco, f0)
    point["pn"] = float(jitter.phase_noise_dbc(f0, np.interp(PN_OFFSET_HZ, grid, free_running)))
    point["fom"] = jitter.figure_of_merit(point["pn"], f0, PN_OFFSET_HZ, power)
    return point


def oscillator_sources(point, grid, kvco, f0, correlated=True):
    """S_tau of the free-running oscillator's own noise and of its bias network, at a lock case's Kvco and f0.

    The core gates keep their sensitivities from the point, and the varactor's share scales with Kvco.
    correlated=False sums outp and outn, and the bias gates, as if they were independent.
    """
    if correlated:
        diffusion, flicker_rate = point["diffusion"], point["flicker_rate"]
    else:
        diffusion, flicker_rate = point["apart_diffusion"], point["apart_flicker_rate"]
    own = jitter.random_walk(grid, diffusion) + jitter.rate_noise(grid, flicker_rate * FLICKER_HZ / grid)

    bias = {name: loglog(*density, grid) for name, density in point["bias"].items()}
    shared = correlated and "core_varactor" in bias
    if shared:
        rate = jitter.shared_density(bias["core_sum"], bias["varactor_mean"], bias["core_varactor"],
                                     point["varactor_weight"], kvco / f0)
    elif correlated:
        rate = bias.get("core_sum", np.zeros_like(grid))
    else:
        rate = sum((sensitivity ** 2 * bias[gate] for gate, sensitivity in point["sensitivities"].items()),
                   np.zeros_like(grid))
    if "varactor_mean" in bias and not shared:
        rate = rate + jitter.voltage_to_rate(bias["varactor_mean"], kvco, f0)
    return own, jitter.rate_noise(grid, rate)


def free_running_noise(point, grid, kvco, f0):
    own, bias = oscillator_sources(point, grid, kvco, f0)
    return own + bias


def case_runs(corner, index, case):
    """Pump and filter noise at one lock case's trim and vctrl, in a folder of its own."""
    folder = in_folder(corner, f"jitter_case_{index}")
    return pump_noise(folder, case["trim"], case["vctrl"]), filter_noise(folder, case["vctrl"])


def case_sources(params, case, point, pump, loop_filter, correlated=True):
    """S_tau at the output by source at one lock case, with the case's own Kvco, loop gain and shaping and
    the oscillator's own noise from point."""
    fref, kvco, gain, vctrl = case["fref"], case["kvco"], case["gain"], case["vctrl"]
    f0 = params.ratio * fref
    grid = jitter.frequency_grid(fref)
    own, bias = oscillator_sources(point, grid, kvco, f0, correlated)
    reference, oscillator = jitter.loop_shaping(params, fref, gain, kvco, grid, params.c2_at(vctrl))
    shaped = {"oscillator": own * oscillator, "bias": bias * oscillator}
    filter_rate = jitter.voltage_to_rate(loglog(*loop_filter, grid), kvco, f0)
    shaped["filter"] = jitter.rate_noise(grid, filter_rate) * oscillator
    pump_density = loglog(*pump, grid)
    pulsed = jitter.pulsed_density(pump_density, float(np.min(pump_density)), params.overlap_s * fref)
    shaped["pump"] = jitter.pump_to_time(pulsed, gain, fref) * reference
    shaped["divider"] = np.full_like(grid, jitter.sampled_white(fref, point["divider"])) * reference
    shaped["buffer"] = np.full_like(grid, jitter.sampled_white(f0, point["buffer"]))
    high = min(grid[-1], BAND_HIGH_HZ)
    rms = {name: jitter.integrate(grid, density, jitter.BAND_LOW_HZ, high) for name, density in shaped.items()}
    return dict(grid=grid, shaped=shaped, free_running=own + bias, f0=f0, rms=rms,
                total=float(np.sqrt(sum(value ** 2 for value in rms.values()))))


def describe(case):
    return (f"band {case['band']:2d} at {case['fref'] / 1e6:6.2f} MHz, vctrl {case['vctrl']:.3f} V, "
            f"trim {case['trim']:2d}")


def jitter_estimate(corner, params, cases):
    """Output jitter by source at the chosen lock cases, the worst of them, and the oscillator's figures.

    cases are the evaluated lock cases as dicts (band, fref, vctrl, trim, kvco, gain, bandwidth, margin).
    """
    picked = jitter.jitter_cases(cases, params.vlow_v, params.vhigh_v)
    # the oscillator's own noise and its bias network's noise and sensitivities at the lock point nearest the
    # high trip alone, where the narrowest loops lie and the worst case fell at tt, ss and ff; every case takes
    # them from there. Three points (both trips and vdd/2) took about 840 s of CPU a corner and put the CI run
    # over its time
    points = jitter.oscillator_points(cases, (params.vhigh_v,))
    log("oscillator noise at " + ", ".join(f"band {band} vctrl {vctrl:.3f} V" for band, vctrl in points))

    # oscillator points side by side, each in its own folder
    start, wall = ngspice_cpu(), clock.monotonic()
    jobs = [partial(point_noise, in_folder(corner, f"noise_band{band}_{round(vctrl * 1000)}mv"), params, band, vctrl)
            for band, vctrl in points]
    found = dict(zip(points, side_by_side(jobs, WORKERS)))
    log(f"cpu oscillator points: {ngspice_cpu() - start:.1f} s, {clock.monotonic() - wall:.0f} s wall")
    for (band, vctrl), point in found.items():
        for note in point["notes"]:
            log(f"band {band} vctrl {vctrl:.3f} V: {note}")
        log(f"band {band} vctrl {vctrl:.3f} V: free-running {point['pn']:.2f} dBc/Hz at 1 MHz, "
            f"fom {point['fom']:.2f} dBc/Hz")

    start = ngspice_cpu()
    runs = side_by_side([partial(case_runs, corner, index, case) for index, case in enumerate(picked)], WORKERS)
    log(f"cpu pump and filter noise at {len(picked)} cases: {ngspice_cpu() - start:.1f} s")

    results = []
    for index, (case, (pump, loop_filter)) in enumerate(zip(picked, runs)):
        point = found[jitter.nearest_point(points, case["vctrl"])]
        result = case_sources(params, case, point, pump, loop_filter)
        results.append(result)
        log(f"jitter case {index}, {describe(case)} ({'; '.join(case['reasons'])}): kvco "
            f"{case['kvco'] / 1e6:.1f} MHz/V, gain {case['gain'] * 1e6:.0f} uA, bandwidth "
            f"{case['bandwidth'] / 1e6:.3f} MHz, oscillator from band {point['band']} at {point['vctrl']:.3f} V")
        log(f"jitter case {index}: " + ", ".join(f"{name} {value * 1e15:.1f}" for name, value in result["rms"].items())
            + f" fs, total {result['total'] * 1e12:.4f} ps")

    worst = jitter.worst_case([result["total"] for result in results])
    case, result = picked[worst], results[worst]
    point = found[jitter.nearest_point(points, case["vctrl"])]
    # the same runs with outp and outn, and the core and varactor gates, summed as if independent
    apart = case_sources(params, case, point, *runs[worst], correlated=False)["rms"]
    for name, label in (("oscillator", "outp and outn"), ("bias", "the bias gates")):
        total = np.sqrt(result["total"] ** 2 - result["rms"][name] ** 2 + apart[name] ** 2)
        log(f"worst case with {label} summed as independent: {name} {apart[name] * 1e15:.2f} fs against "
            f"{result['rms'][name] * 1e15:.2f}, total {total * 1e12:.4f} ps against {result['total'] * 1e12:.4f}")
    return dict(case=case, result=result, points=found)


def report(corner, estimate):
    """Figures of the worst case, and its table of phase noise by source."""
    case, result = estimate["case"], estimate["result"]
    write_noise_table(corner.dir / "phase_noise.txt", result)
    log("jitter is an estimate from .noise at bias points and the isf of charge kicks, not a noise transient")
    log(f"worst jitter at {describe(case)}, bandwidth {case['bandwidth'] / 1e6:.3f} MHz")
    figure("jitter_case_band", case["band"])
    figure("jitter_case_fref_mhz", case["fref"] / 1e6)
    figure("jitter_case_vctrl_v", case["vctrl"])
    figure("jitter_case_trim", case["trim"])
    figure("jitter_case_bw_mhz", case["bandwidth"] / 1e6)
    for name, rms in result["rms"].items():
        figure(f"jitter_{name}_fs", rms * 1e15)
    figure("jitter_ps", result["total"] * 1e12)
    # the oscillator's own figures at the point where they are worst
    point = max(estimate["points"].values(), key=lambda entry: (entry["pn"], entry["vctrl"]))
    log(f"vco figures from band {point['band']} at {point['vctrl']:.3f} V, {point['power'] * 1e3:.2f} mW at "
        f"{point['f0'] / 1e9:.4f} GHz")
    figure("vco_pn_1mhz_dbc", point["pn"])
    figure("vco_fom_dbc", point["fom"])


def write_noise_table(path, result):
    names = list(result["shaped"])
    columns = [result["grid"], jitter.phase_noise_dbc(result["f0"], result["free_running"])]
    columns += [jitter.phase_noise_dbc(result["f0"], np.maximum(result["shaped"][name], 1e-60)) for name in names]
    total = sum(result["shaped"].values())
    columns.append(jitter.phase_noise_dbc(result["f0"], total))
    header = " ".join(["offset_hz", "free_running"] + names + ["locked"])
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
