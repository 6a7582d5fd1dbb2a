"""The oscillator at one corner: tuning of every band, bias settling, stress, start-up and pushing."""

import sys
from functools import partial

import numpy as np

from bench import spice
import measure
from measure import osc as measure_osc, tank as measure_tank
from measure.tank import Role

DAC_CODE = 8
BANDS = 16

# The sweep runs as two decks side by side. One deck of sixteen bands took 11 to 13 minutes of CPU and timed
# out on slower machines. Each deck starts from rest, and the core gates' shared filter nodes fn and fp settle
# in about 200 ns, so a deck that started at band 12 left its first windows outside the settle tolerance at ss.
BANDS_PER_DECK = 8

# vmon offset allowance, an estimate: the window is narrowed by this much at each end
VMON_ALLOWANCE = 0.02

# The core gate filters take about 20 ns to recover from the start-up swing at ss.
START_NS = 50.0

# Each vctrl step reaches the varactors through the vctrl filter and couples onto their gates, which
# return to vr through xrv1 and xrv2. The extracted tank's gate nodes carry more wiring, and at ss they
# were still 10.2 mV off after 2 ns.
BAND_SETTLE_NS = 1.5
LEVEL_SETTLE_NS = 3.0
LEVEL_MEASURE_NS = 1.5
EDGE_NS = 0.1
FMAX_HZ = 4.6e9

# a level below this differential peak counts as a dead oscillator
AMPLITUDE_MIN_V = 0.2

# a core device conducts while it carries this share of its peak current
CONDUCTING_SHARE = 0.1

# slow bias nodes of the tank and how far each may sit from its operating point while a frequency is taken
# With vr, vtap and vmid 10 mV off together the frequency moves by about 0.4 MHz (band 8 at tt, 500 ns at
# constant vctrl), near a hundredth of a band step. The nodes settle with a time constant near 100 ns.
SETTLE_TOLERANCE_V = {"xtank.vr": 0.01, "xtank.vtap": 0.01, "xtank.vmid": 0.01,
                      "xtank.dn1": 0.01, "xtank.dn2": 0.01, "xtank.dp1": 0.01, "xtank.dp2": 0.01,
                      "xtank.gn1": 0.01, "xtank.gn2": 0.01, "xtank.gp1": 0.01, "xtank.gp2": 0.01,
                      "xtank.vb": 0.01}

# varactor nodes, each judged against the node that it follows over the same cycles
FOLLOWED = {"xtank.gv1": "xtank.vr", "xtank.gv2": "xtank.vr", "xtank.vv": "vctrl"}
TOLERANCE_V = SETTLE_TOLERANCE_V | {node: 0.01 for node in FOLLOWED}

# small-signal sweep around every band's resonance at rest
AC_START_HZ = 2.5e9
AC_STOP_HZ = 5.5e9
AC_POINTS = 301

# supply pushing: one band near this frequency, the supply moved this much either way
PUSHING_TARGET_HZ = 4.0e9
PUSHING_STEP_V = 0.03
PUSHING_START_NS = 15.0

# tank devices by role, with their nets inside the tank
TANK = "xtank"
CORE = {"xmn1": Role("nfet_01v8", "outp", "gn1", "vss", "vss"), "xmn2": Role("nfet_01v8", "outn", "gn2", "vss", "vss"),
        "xmp1": Role("pfet_01v8", "outp", "gp1", "vdd", "vdd"), "xmp2": Role("pfet_01v8", "outn", "gp2", "vdd", "vdd")}
VARACTORS = {"xmv1": Role("nfet_01v8", "vv", "gv1", "vv", "vb"), "xmv2": Role("nfet_01v8", "vv", "gv2", "vv", "vb")}
SWITCHES = {f"xmsw{bit}": Role("nfet_01v8", f"ba{bit}", f"t{bit}", f"bb{bit}", "vss") for bit in range(15)}
TANK_ROLES = {"core": CORE, "varactor": VARACTORS, "switch": SWITCHES}

# fets of the loads with a terminal on a node that swings with the tank: (drain, gate, source, bulk)
CLOCK_GATES = {"xdiv.xm7": ("xdiv.sense1", "xdiv.cp", "xdiv.tail1", "vss"),
               "xdiv.xm8": ("xdiv.hold1", "xdiv.cn", "xdiv.tail1", "vss"),
               "xdiv.xm14": ("xdiv.sense2", "xdiv.cn", "xdiv.tail2", "vss"),
               "xdiv.xm15": ("xdiv.hold2", "xdiv.cp", "xdiv.tail2", "vss")}
BUFFER_INPUTS = {f"{side}.{device}": (f"{side}.first", f"{side}.gate", source, source)
                 for side in ("xbufp", "xbufn") for device, source in (("xn1", "vss"), ("xp1", "vdd"))}


class TankDevices:
    """The tank's roles as found in the corner's netlist, schematic or extracted.

    core maps each core device to its fingers and its (drain, gate, source, bulk) nodes in the decks, and
    groups holds every fet on the tank nodes by group, keyed by name, as (drain, gate, source, bulk).
    """

    def __init__(self, corner):
        try:
            cell = measure_tank.read_cell(corner.netlist, "tank")
            found = {group: {name: measure_tank.fingers(cell, role) for name, role in roles.items()}
                     for group, roles in TANK_ROLES.items()}
        except measure.MeasureError as error:
            raise spice.SimulationError(f"tank devices: {error}") from error
        self.title = cell.title
        self.devices = len(cell.devices)
        self.wiring = cell.wiring
        self.ports = set(cell.ports)
        self.core = {name: (found["core"][name], self.nodes(role)) for name, role in CORE.items()}
        self.fingers = {name: len(devices) for group in found.values() for name, devices in group.items()}
        self.groups = {group: {f"{TANK}.{name}": self.nodes(role) for name, role in roles.items()}
                       for group, roles in TANK_ROLES.items()}
        self.groups |= {"divider": CLOCK_GATES, "buffer": BUFFER_INPUTS}

    def node(self, net):
        """A tank net as the decks name it. Ports keep their names, because the decks' nodes bear them (vdd
        and vss stand for the supplies), and inner nets sit under the instance."""
        return net if net in self.ports else f"{TANK}.{net}"

    def nodes(self, role):
        return tuple(self.node(net) for net in (role.drain, role.gate, role.source, role.body))

    def current(self, device):
        return f"id_{device}"

    def vdsat(self, device):
        # the fingers of one device share their nets and size, so the first one's vdsat stands for all
        fingers, _ = self.core[device]
        return f"{measure_tank.probe(TANK, fingers[0])}[vdsat]"

    def probes(self, device, quantity):
        fingers, _ = self.core[device]
        return [f"{measure_tank.probe(TANK, finger)}[{quantity}]" for finger in fingers]

    def summary(self):
        counts = ", ".join(f"{name} {count}" for name, count in self.fingers.items() if name in CORE)
        return (f"{self.title or 'tank'}: {self.devices} fets, {self.wiring} wiring capacitors, "
                f"core fingers {counts}")


def vmon_trips(corner):
    body = f"""
vdd vdd 0 {corner.vdd}
vin vctrl 0 0
xmon vdd 0 vctrl vlow vhigh vmon
cl vlow 0 5f
ch vhigh 0 5f
"""
    control = f"""
dc vin 0 {corner.vdd} 0.002
wrdata vmon.txt v(vlow) v(vhigh)
"""
    spice.run(corner, "vmon", spice.deck(corner, "vmon trip points", body, control))
    table = spice.read_table(corner.dir / "vmon.txt")
    sweep = column(table, "v-sweep")
    half = corner.vdd / 2
    low = measure_osc.single_trip(sweep, column(table, "v(vlow)"), half, "fall")
    high = measure_osc.single_trip(sweep, column(table, "v(vhigh)"), half, "rise")
    return low, high


def levels(corner, low, high):
    hold = corner.vdd / 2
    inner = [hold + offset for offset in (-0.4, -0.2, 0.0, 0.2, 0.4)]
    inner = [v for v in inner if low + 0.05 < v < high - 0.05]

    # Kvco falls fastest near the trips, so one more level sits halfway in from each end.
    near_low, near_high = 0.5 * (low + inner[0]), 0.5 * (inner[-1] + high)
    return [low, near_low] + inner + [near_high, high], hold


def schedule(bands, vlevels):
    """Band and vctrl segments (start, stop, band, vctrl, measured) of one deck, serpentine over vctrl.

    The bands only rise, because a bank element that opens must charge its plates to vmid from the
    22 ua pull-up of the vmid follower, which takes about 5 ns an element. Even bands take the levels
    upwards and odd bands downwards, so every band meets its levels in the same order however the
    sweep is cut into decks.
    """
    segments = []
    time = START_NS
    for band in bands:
        order = vlevels if band % 2 == 0 else vlevels[::-1]
        for position, v in enumerate(order):
            settle = LEVEL_SETTLE_NS + (BAND_SETTLE_NS if position == 0 else 0.0)
            segments.append((time, time + settle + LEVEL_MEASURE_NS, band, v, time + settle))
            time += settle + LEVEL_MEASURE_NS
    return segments, time


def sweep_decks():
    """The bands of each deck of the sweep, in order."""
    return [list(range(first, min(first + BANDS_PER_DECK, BANDS))) for first in range(0, BANDS, BANDS_PER_DECK)]


def pwl(points):
    text = " ".join(f"{t:.4f}n {v:.4f}" for t, v in points)
    return f"pwl({text})"


def band_sources(vdd, segments):
    lines = []
    for bit in range(15):
        points = [(0.0, vdd if segments[0][2] > bit else 0.0)]
        for start, _, band, _, _ in segments[1:]:
            level = vdd if band > bit else 0.0
            if level != points[-1][1]:
                points += [(start, points[-1][1]), (start + EDGE_NS, level)]
        lines.append(f"vt{bit} t{bit} 0 {pwl(points)}")
    return lines


def oscillator(vdd, supply, vctrl, therm, enable):
    """The tank, coil and dac with the output buffers, lane drivers and divider as loads."""
    code = [vdd if DAC_CODE >> bit & 1 else 0.0 for bit in range(4)]
    thermometer = " ".join(f"t{bit}" for bit in range(15))
    return f"""
vddt vddt 0 {supply}
vddd vddd 0 {supply}
vddl vdd 0 {supply}
vc vctrl 0 {vctrl}
vd0 d0 0 {code[0]}
vd1 d1 0 {code[1]}
vd2 d2 0 {code[2]}
vd3 d3 0 {code[3]}
ven en 0 {enable}
{chr(10).join(therm)}

* oscillator
xtank vddt 0 outp outn vctrl ibias {thermometer} tank
xcoil outp outn 0 coil
xdac vddd 0 en d0 d1 d2 d3 ibias vco_dac
cw_ibias ibias 0 10f ; 100 um m2 from the dac

* loads: output buffers into the lane driver, divider into its converter
xbufp vdd 0 outp bufp outbuf
xbufn vdd 0 outn bufn outbuf
xlanep bufp 0 0 vdd vdd lanep sky130_fd_sc_hd__clkbuf_16
xlanen bufn 0 0 vdd vdd lanen sky130_fd_sc_hd__clkbuf_16
xdiv vdd 0 en outp outn divp divn div_cml
xconv vdd 0 en divp divn div2 cml2cmos
cw_div2 div2 0 5f ; first div_tspc clock input
"""


def deck_body(corner, segments):
    vdd = corner.vdd
    vctrl = [(0.0, segments[0][3])]
    for start, _, _, v, _ in segments[1:]:
        vctrl += [(start, vctrl[-1][1]), (start + EDGE_NS, v)]
    body = oscillator(vdd, vdd, pwl(vctrl), band_sources(vdd, segments), vdd)
    return body + f".ic v(outp)={vdd / 2 + 0.1} v(outn)={vdd / 2 - 0.1}\n"


def node_vectors(nodes):
    return [f"v({node})" for node in nodes if node not in ("vss", "vdd") and not node.startswith("t")]


def run_deck(corner, name, bands, vlevels, tank):
    segments, stop = schedule(bands, vlevels)
    step = 1.0 / (50 * FMAX_HZ)
    saves = ["v(outp)", "v(outn)", "v(vctrl)", "i(vddt)"]
    nodes = set(TOLERANCE_V)
    for group in tank.groups.values():
        for terminals in group.values():
            nodes.update(terminals)
    saves += sorted(set(node_vectors(nodes)) - set(saves))

    # the core currents are summed over fingers in ngspice, since the 96 finger currents of an extracted
    # core would more than double the data written
    written = list(saves)
    sums = []
    for device in CORE:
        probes = tank.probes(device, "id")
        saves += [tank.vdsat(device)] + probes
        written += [tank.vdsat(device), tank.current(device)]
        sums += measure_tank.sum_lines(tank.current(device), probes)
    sums = "\n".join(sums)
    control = f"""
save {" ".join(saves)}
tran {step * 1e12:.3f}p {stop:.3f}n
{sums}
wrdata {name}.txt {" ".join(written)}
"""
    text = spice.deck(corner, f"osc bands {bands[0]} to {bands[-1]}", deck_body(corner, segments), control)
    spice.run(corner, name, text)
    return spice.read_table(corner.dir / f"{name}.txt"), segments


def column(table, key):
    names = {key.lower()}
    if key.lower().startswith("i(") and key.endswith(")"):
        names.add(key[2:-1].lower() + "#branch")
    for name, values in table.items():
        if name.lower() in names:
            return values
    raise spice.SimulationError(f"no vector {key} in the data")


def terminal(table, node, window, vdd, band):
    """One terminal's waveform inside a window; supplies and bank codes come from their sources."""
    size = np.count_nonzero(window)
    if node == "vss":
        return np.zeros(size)
    if node == "vdd":
        return np.full(size, vdd)
    if node.startswith("t") and node[1:].isdigit():
        return np.full(size, vdd if band > int(node[1:]) else 0.0)
    return column(table, f"v({node})")[window]


def settled_values(table):
    """Operating point of every slow bias node, the first sample of the transient."""
    return {node: float(column(table, f"v({node})")[0]) for node in SETTLE_TOLERANCE_V}


def window_offsets(table, time, edges, settled):
    means = {node: measure_osc.cycle_mean(time, column(table, f"v({node})"), edges)
             for node in set(settled) | set(FOLLOWED) | set(FOLLOWED.values())}
    offsets = measure_osc.bias_offsets({node: means[node] for node in settled}, settled)
    return offsets | measure_osc.follow_offsets(means, FOLLOWED)


def rest_deck(corner, hold_v, tank):
    """Small-signal admittance across the tank at rest, every band, vctrl at the hold point.

    Returns by band the frequencies, the admittance of everything but the core's devices and the core's own share.
    """
    vdd = corner.vdd
    therm = [f"vt{bit} t{bit} 0 0" for bit in range(15)]
    body = oscillator(vdd, vdd, f"{hold_v}", therm, vdd)
    body += "iac outn outp dc 0 ac 1\n"
    nodes = ["outp", "outn"] + [gate for _, (_, gate, _, _) in tank.core.values()]
    columns = [f"{part}(v({node}))" for node in nodes for part in ("real", "imag")]
    handles = [probe for device in CORE for quantity in ("gm", "gds") for probe in tank.probes(device, quantity)]
    control = []
    for band in range(BANDS):
        if band:
            control.append(f"alter vt{band - 1} dc = {vdd}")
        control += ["op", f"wrdata rest_op_{band}.txt " + " ".join(handles),
                    f"ac lin {AC_POINTS} {AC_START_HZ:.4e} {AC_STOP_HZ:.4e}",
                    f"wrdata rest_ac_{band}.txt " + " ".join(columns)]
    spice.run(corner, "rest", spice.deck(corner, "osc tank at rest", body, "\n".join(control)))

    results = []
    for band in range(BANDS):
        op = spice.read_table(corner.dir / f"rest_op_{band}.txt")
        small = {handle: abs(float(column(op, handle)[0])) for handle in handles}
        try:
            small = {(device, quantity): measure_tank.finger_sum(small, fingers, TANK, quantity)
                     for device, (fingers, _) in tank.core.items() for quantity in ("gm", "gds")}
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {band} at rest: {error}") from error
        ac = spice.read_table(corner.dir / f"rest_ac_{band}.txt")
        phasor = {node: column(ac, f"real(v({node}))") + 1j * column(ac, f"imag(v({node}))") for node in nodes}
        vdiff = phasor["outp"] - phasor["outn"]
        # the injected 1 A enters outp and leaves outn, so the admittance is half the difference of the
        # currents that the two nodes send into their devices
        active = 0
        for device, (_, (drain, gate, _, _)) in tank.core.items():
            sign = 1 if drain == "outp" else -1
            active = active + sign * (small[device, "gm"] * phasor[gate] + small[device, "gds"] * phasor[drain])
        active = active / (2 * vdiff)
        results.append((column(ac, "frequency"), 1 / vdiff - active, active))
    return results


def single_band(corner, band, vctrl, supply, start_ns, name, title):
    """One band at a fixed vctrl with every supply at supply, from its own operating point.

    Returns the frequency (Hz) and differential peak (V) over the LEVEL_MEASURE_NS after start_ns, and the
    bias offsets over the same cycles.
    """
    stop = start_ns + LEVEL_MEASURE_NS
    therm = [f"vt{bit} t{bit} 0 {supply if band > bit else 0.0}" for bit in range(15)]
    body = oscillator(supply, supply, f"{vctrl}", therm, supply)
    body += f".ic v(outp)={supply / 2 + 0.1} v(outn)={supply / 2 - 0.1}\n"
    saves = ["v(outp)", "v(outn)"] + node_vectors(set(TOLERANCE_V) | set(FOLLOWED.values()))
    step = 1.0 / (50 * FMAX_HZ)
    control = f"""
save {" ".join(saves)}
tran {step * 1e12:.3f}p {stop:.3f}n
wrdata {name}.txt {" ".join(saves)}
"""
    spice.run(corner, name, spice.deck(corner, title, body, control))
    table = spice.read_table(corner.dir / f"{name}.txt")
    time = column(table, "time")
    vdiff = column(table, "v(outp)") - column(table, "v(outn)")
    try:
        f, peak = measure_osc.oscillation(time, vdiff, start_ns * 1e-9, stop * 1e-9, AMPLITUDE_MIN_V)
        edges = measure_osc.cycle_edges(time, vdiff, start_ns * 1e-9, stop * 1e-9)
        offsets = window_offsets(table, time, edges, settled_values(table))
    except measure.MeasureError as error:
        raise spice.SimulationError(f"{title}: {error}") from error
    return f, peak, offsets


def pushing_deck(corner, band, hold_v, supply, name):
    """One band at the hold point with every supply at supply, from its own operating point."""
    f, _, offsets = single_band(corner, band, hold_v, supply, PUSHING_START_NS, name,
                                f"osc supply pushing band {band} at {supply:.3f} V")
    return f, offsets


def main():
    corner = spice.Corner()
    tank = TankDevices(corner)
    print(f"run: tank, coil, vco_dac, vmon, outbuf and div_cml transistors, corner {corner.name}", flush=True)
    print(f"netlist: {tank.summary()}", flush=True)
    low_trip, high_trip = vmon_trips(corner)
    low, high = low_trip + VMON_ALLOWANCE, high_trip - VMON_ALLOWANCE
    vlevels, hold_v = levels(corner, low, high)
    edge_levels = {"low": low, "high": high}

    # sweep of every band
    curves = {}
    unsettled = {}
    offsets_by_band = {}
    gate_worst = []
    vv_worst = []
    settle_rows = []
    stress = {"sat": [], "pair": [], "amplitude": [], "current": []}
    by_band = {"current": {}, "conduction": {}, "device": {}}
    tank_pairs = {edge: {group: [] for group in tank.groups} for edge in edge_levels}

    # band decks and the tank at rest side by side, each in a folder of its own
    jobs = []
    for bands in sweep_decks():
        name = f"osc_{bands[0]}"
        jobs.append(partial(run_deck, spice.in_folder(corner, name), name, bands, vlevels, tank))
    jobs.append(partial(rest_deck, spice.in_folder(corner, "rest"), hold_v, tank))
    *sweeps, rest = spice.side_by_side(jobs, len(jobs))

    for table, segments in sweeps:
        time = column(table, "time")
        vdiff = column(table, "v(outp)") - column(table, "v(outn)")
        settled = settled_values(table)
        for start, stop, band, v, measured in segments:
            window = (time >= measured * 1e-9) & (time <= stop * 1e-9)
            try:
                f, peak = measure_osc.oscillation(time, vdiff, measured * 1e-9, stop * 1e-9, AMPLITUDE_MIN_V)
                edges = measure_osc.cycle_edges(time, vdiff, measured * 1e-9, stop * 1e-9)
                offsets = window_offsets(table, time, edges, settled)
                node, offset, share = measure_osc.worst_offset(offsets, TOLERANCE_V)
            except measure.MeasureError as error:
                raise spice.SimulationError(f"band {band} at vctrl {v:.3f} V: {error}") from error
            curves.setdefault(band, []).append((v, f))
            offsets_by_band.setdefault(band, []).append(offsets["xtank.vr"])
            gate_worst.append(max((offsets[gate] for gate in ("xtank.gv1", "xtank.gv2")), key=abs))
            vv_worst.append(offsets["xtank.vv"])
            settle_rows.append(f"{band},{v:.4f},{node},{offset * 1e3:.2f},{int(share <= 1)}\n")
            if share > 1:
                unsettled.setdefault(band, []).append((v, node, offset))

            for edge, level in edge_levels.items():
                if abs(v - level) > 1e-9:
                    continue
                for group, devices in tank.groups.items():
                    waves = {name: {key: terminal(table, node_name, window, corner.vdd, band)
                                    for key, node_name in zip("dgsb", nodes)}
                             for name, nodes in devices.items()}
                    # An ac-coupled node rests at its bias node, which the sweep leaves off its operating
                    # point, so the varactor gates and the open switches' plates are moved by that offset.
                    if group == "varactor":
                        for terminals in waves.values():
                            terminals["g"] = terminals["g"] - offsets["xtank.vr"]
                    if group == "switch":
                        for name, terminals in waves.items():
                            if band <= int(name[len("xtank.xmsw"):]):
                                terminals["d"] = terminals["d"] - offsets["xtank.vmid"]
                                terminals["s"] = terminals["s"] - offsets["xtank.vmid"]
                    tank_pairs[edge][group].append(measure_osc.worst_device(waves)[1])

            if abs(v - hold_v) > 1e-9:
                continue
            stress["amplitude"].append(peak)
            current = -measure_osc.cycle_mean(time, column(table, "i(vddt)"), edges)
            stress["current"].append(current)
            by_band["current"][band] = current
            shares = []
            for device, (_, nodes) in tank.core.items():
                vd, vg, vs, vb = (terminal(table, node, window, corner.vdd, band) for node in nodes)
                drain_current = column(table, tank.current(device))
                stress["sat"].append(measure_osc.saturation_margin(
                    vd - vs, column(table, tank.vdsat(device))[window], drain_current[window]))
                stress["pair"].append(measure_osc.largest_pair({"d": vd, "g": vg, "s": vs, "b": vb}))
                shares.append(measure_osc.conduction_share(time, drain_current, edges, CONDUCTING_SHARE))
            by_band["device"][band] = dict(zip(tank.core, shares))
            by_band["conduction"][band] = max(shares)

    missing = [band for band in range(BANDS) if len(curves.get(band, [])) != len(vlevels)]
    if missing:
        raise spice.SimulationError(f"bands without a whole tuning curve: {missing}")
    hold_f, band_low, band_high, per_band = [], [], [], []
    for band in range(BANDS):
        v, f = np.array(sorted(curves[band])).T
        hold, at_low, at_high = measure_osc.band_points(v, f, hold_v, low, high)
        hold_f.append(hold)
        band_low.append(at_low)
        band_high.append(at_high)
        per_band.append((v, f))
    with open(corner.dir / "tuning.csv", "w") as handle:
        handle.write("band,vctrl_v,freq_hz\n")
        for band, (v, f) in enumerate(per_band):
            handle.writelines(f"{band},{level:.4f},{value:.6e}\n" for level, value in zip(v, f))
    with open(corner.dir / "settle.csv", "w") as handle:
        handle.write("band,vctrl_v,worst_node,offset_mv,settled\n")
        handle.writelines(settle_rows)
    steps = measure_osc.band_steps(hold_f)
    overlaps = measure_osc.overlap_pct(band_low, band_high, hold_f)
    fmin, fmax = measure_osc.tuning_range(band_low, band_high)

    # supply pushing at the band nearest 4.0 GHz
    # Both runs start the same way, so their bias nodes carry nearly the same start-up offset. The slope
    # needs only that the two offsets agree, and it is withheld when they do not.
    push_band = int(np.argmin(np.abs(np.array(hold_f) - PUSHING_TARGET_HZ)))
    supplies = [corner.vdd - PUSHING_STEP_V, corner.vdd + PUSHING_STEP_V]
    names = [f"pushing_{index}" for index in range(len(supplies))]
    pushed = spice.side_by_side([partial(pushing_deck, spice.in_folder(corner, name), push_band, hold_v, supply, name)
                                 for name, supply in zip(names, supplies)], len(supplies))
    push_f = [f for f, _ in pushed]
    push_difference = {node: pushed[1][1][node] - pushed[0][1][node] for node in TOLERANCE_V}
    push_node, push_offset, push_share = measure_osc.worst_offset(push_difference, TOLERANCE_V)

    # figures
    spice.figure("vmon_low_v", low_trip)
    spice.figure("vmon_high_v", high_trip)
    worst_vr = max((value for values in offsets_by_band.values() for value in values), key=abs)
    spice.figure("settle_vr_max_mv", worst_vr * 1e3)
    spice.figure("settle_gate_max_mv", max(gate_worst, key=abs) * 1e3)
    spice.figure("settle_vv_max_mv", max(vv_worst, key=abs) * 1e3)
    spice.figure("unsettled_windows", sum(len(found) for found in unsettled.values()))
    for band in range(BANDS):
        spice.figure(f"settle_vr_mv_b{band}", max(offsets_by_band[band], key=abs) * 1e3)
    settled_sweep = not unsettled
    if settled_sweep:
        spice.figure("fmin_ghz", fmin / 1e9)
        spice.figure("fmax_ghz", fmax / 1e9)
        spice.figure("overlap_pct", np.min(overlaps))
        spice.figure("step_mhz", np.mean(steps) / 1e6)

    # Kvco over the whole vmon window, the outer segments' slopes held out to the trips
    below_all, above_all, ratios, gains, spreads = [], [], [], [], []
    for band, (v, f) in enumerate(per_band):
        try:
            below, above = measure_osc.reach_steps(v, f, hold_v, low, high, steps[band])
            ratio, greatest, least = measure_osc.kvco_ratio(v, f, low_trip, high_trip, VMON_ALLOWANCE)
            gain = measure_osc.kvco(v, f, hold_v)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {band}: {error}") from error
        below_all.append(below)
        above_all.append(above)
        ratios.append(ratio)
        gains.append(gain)
        spreads.append((greatest, least))
        if band in unsettled:
            continue
        spice.figure(f"hold_ghz_b{band}", hold_f[band] / 1e9)
        spice.figure(f"reach_below_steps_b{band}", below)
        spice.figure(f"reach_above_steps_b{band}", above)
        spice.figure(f"kvco_mhz_per_v_b{band}", gain / 1e6)
        spice.figure(f"kvco_ratio_b{band}", ratio)
    worst = int(np.argmax(ratios))
    greatest, least = spreads[worst]
    print(f"kvco_ratio: band {worst} over {low_trip:.3f} to {high_trip:.3f} V, greatest {greatest[2] / 1e6:.1f} MHz/V "
          f"from {greatest[0]:.3f} to {greatest[1]:.3f} V, least {least[2] / 1e6:.1f} MHz/V "
          f"from {least[0]:.3f} to {least[1]:.3f} V", flush=True)
    if settled_sweep:
        spice.figure("reach_min_below_steps", np.min(below_all))
        spice.figure("reach_min_above_steps", np.min(above_all))
        spice.figure("kvco_ratio", np.max(ratios))
        spice.figure("kvco_ratio_band", worst)
        spice.figure("kvco_window_max_mhz_per_v", max(pair[0][2] for pair in spreads) / 1e6)
        spice.figure("kvco_window_min_mhz_per_v", min(pair[1][2] for pair in spreads) / 1e6)
        spice.figure("kvco_mhz_per_v", np.min(gains) / 1e6)
        spice.figure("kvco_max_mhz_per_v", np.max(gains) / 1e6)
    with open(corner.dir / "tuning_figures.csv", "w") as handle:
        handle.write("figure,value\n")
        handle.write(f"fmin_ghz,{fmin / 1e9:.6g}\nfmax_ghz,{fmax / 1e9:.6g}\noverlap_pct,{np.min(overlaps):.6g}\n")
        handle.write(f"step_mhz,{np.mean(steps) / 1e6:.6g}\n")
        handle.write(f"reach_min_below_steps,{np.min(below_all):.6g}\nreach_min_above_steps,{np.min(above_all):.6g}\n")
        handle.write(f"kvco_ratio,{np.max(ratios):.6g}\nkvco_mhz_per_v,{np.min(gains) / 1e6:.6g}\n")
        handle.write(f"kvco_max_mhz_per_v,{np.max(gains) / 1e6:.6g}\n")

    spice.figure("sat_margin_v", np.min(stress["sat"]))
    spice.figure("vmax_pair_v", np.max(stress["pair"]))
    spice.figure("amplitude_vpk_diff", np.min(stress["amplitude"]))
    spice.figure("amplitude_max_vpk_diff", np.max(stress["amplitude"]))
    spice.figure("tank_ma", np.mean(stress["current"]) * 1e3)

    # every fet on the tank nodes at both vmon window edges
    for edge in edge_levels:
        spice.figure(f"vmax_pair_tank_{edge}_v", max(max(values) for values in tank_pairs[edge].values()))
    for group in tank.groups:
        spice.figure(f"vmax_pair_{group}_v", max(max(tank_pairs[edge][group]) for edge in edge_levels))
    spice.figure("vmax_pair_tank_v", max(max(values) for pairs in tank_pairs.values() for values in pairs.values()))

    # by band: conduction, current, start-up and loaded q at rest
    q_all, gain_all = [], []
    for band in range(BANDS):
        freq, loss, active = rest[band]
        try:
            q = measure_osc.tank_q(freq, loss)
            loop_gain = measure_osc.startup_gain(freq, loss, active)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {band} at rest: {error}") from error
        q_all.append(q)
        gain_all.append(loop_gain)
        spice.figure(f"conduction_pct_b{band}", by_band["conduction"][band] * 100)
        for device, value in by_band["device"][band].items():
            spice.figure(f"conduction_pct_{device}_b{band}", value * 100)
        spice.figure(f"tank_ma_b{band}", by_band["current"][band] * 1e3)
        spice.figure(f"startup_gain_b{band}", loop_gain)
        spice.figure(f"tank_q_b{band}", q)
    spice.figure("conduction_pct", max(by_band["conduction"].values()) * 100)
    spice.figure("startup_gain_min", min(gain_all))
    spice.figure("tank_q_min", min(q_all))
    spice.figure("tank_q_max", max(q_all))

    spice.figure("pushing_band", push_band)
    spice.figure("pushing_settle_vr_mv", push_difference["xtank.vr"] * 1e3)
    if push_share <= 1:
        spice.figure("pushing_mhz_per_v", measure_osc.pushing(supplies, push_f) / 1e6)
    spice.figure("cpu_s", spice.cpu_seconds())

    # the withheld figures leave their rows unmeasured, and the other figures stand
    problems = [f"band {band} at vctrl {v:.3f} V: {node} {offset * 1e3:+.1f} mV from its operating point"
                for band, found in sorted(unsettled.items()) for v, node, offset in found[:1]]
    if push_share > 1:
        problems.append(f"pushing: {push_node} offsets differ by {push_offset * 1e3:+.1f} mV between the supplies")
    if problems:
        print("osc: bias not settled, frequency figures withheld (tuning_figures.csv holds them):\n"
              + "\n".join(problems), file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
