"""Tuning curves, start-up, core stress, Q, pushing and drift of the oscillator at one corner."""

import sys

import numpy as np

from bench import measure, measure_osc, spice

DAC_CODE = 8
BANDS = 16

# vmon offset allowance, an estimate: the window is narrowed by this much at each end
VMON_ALLOWANCE = 0.02

# design trip points, where the stress is taken
WINDOW_EDGE_V = 0.35

START_NS = 40.0
BAND_SETTLE_NS = 16.0
LEVEL_SETTLE_NS = 5.0
WINDOW_NS = 1.5
STARTUP_NS = 12.0
STARTUP_KICK_V = 0.02
EDGE_NS = 0.1
FMAX_HZ = 4.6e9

# a level below this differential peak counts as a dead oscillator
AMPLITUDE_MIN_V = 0.2

# a band has started when, after a small kick at its bias point, its peak has reached this share of
# its amplitude at the hold point, or is still growing at the end of STARTUP_NS
STARTED_SHARE = 0.5
GROWING = 1.05

# a device conducts while it carries this share of its peak current
CONDUCTING_SHARE = 0.1

DRIFT_TEMPS = (-40.0, 125.0)
PUSH_V = 0.05
PUSH_BANDS = (8,)
RIPPLE_BAND = 8
AUX_START_NS = 30.0
AUX_LEVEL_NS = 8.0
RIPPLE_NS = 20.0

CORE = {"xmn1": ("nfet", "outp", "xtank.gn1", "xtank.tail", "0"),
        "xmn2": ("nfet", "outn", "xtank.gn2", "xtank.tail", "0"),
        "xmp1": ("pfet", "outp", "xtank.gp1", "vddt", "vddt"),
        "xmp2": ("pfet", "outn", "xtank.gp2", "vddt", "vddt")}


def stress_devices():
    """Terminals (drain, gate, source, body) of every device whose terminals the tank swing reaches."""
    devices = {f"xtank.{name}": terminals[1:] for name, terminals in CORE.items()}
    for slice_ in (1, 2, 3):
        for side in ("p", "n"):
            devices[f"xtank.xmv{slice_}{side}"] = ("xtank.vcv", f"xtank.gv{slice_}{side}", "xtank.vcv", "0")
    for bit in range(15):
        devices[f"xtank.xmsw{bit}"] = (f"xtank.ba{bit}", f"t{bit}", f"xtank.bb{bit}", "0")
    devices.update({"xdiv.xm7": ("xdiv.sense1", "xdiv.cp", "xdiv.tail1", "0"),
                    "xdiv.xm8": ("xdiv.hold1", "xdiv.cn", "xdiv.tail1", "0"),
                    "xdiv.xm14": ("xdiv.sense2", "xdiv.cn", "xdiv.tail2", "0"),
                    "xdiv.xm15": ("xdiv.hold2", "xdiv.cp", "xdiv.tail2", "0")})
    for buffer in ("xbufp", "xbufn"):
        devices[f"{buffer}.xn1"] = (f"{buffer}.first", f"{buffer}.gate", "0", "0")
        devices[f"{buffer}.xp1"] = (f"{buffer}.first", f"{buffer}.gate", "vdd", "vdd")
    return devices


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
    low = measure.crossings(sweep, column(table, "v(vlow)"), half, "fall")
    high = measure.crossings(sweep, column(table, "v(vhigh)"), half, "rise")
    if low.size != 1 or high.size != 1:
        raise spice.SimulationError(f"vmon gives {low.size} low and {high.size} high trips")
    return float(low[0]), float(high[0])


def levels(corner, low, high):
    hold = corner.vdd / 2
    inner = [hold + offset for offset in (-0.3, 0.0, 0.3)]
    inner = [v for v in inner if low + 0.05 < v < high - 0.05]
    edges = [WINDOW_EDGE_V, corner.vdd - WINDOW_EDGE_V]
    return sorted(set([edges[0], low] + inner + [high, edges[1]])), hold


def schedule(bands, vlevels):
    """Segments (start, stop, band, vctrl, measured) of one deck, each band swept upward from the bottom.

    A band entered at the top of the window settled more slowly than one entered at the bottom (odd
    bands of a serpentine sweep read 0.95 step of reach above against 1.37 for their neighbours), so
    every band starts at the bottom level.
    """
    segments = []
    time = START_NS
    for index, band in enumerate(bands):
        for position, v in enumerate(vlevels):
            settle = LEVEL_SETTLE_NS + (BAND_SETTLE_NS if position == 0 and index > 0 else 0.0)
            segments.append((time, time + settle + WINDOW_NS, band, v, time + settle))
            time += settle + WINDOW_NS
    return segments, time


def pwl(points):
    text = " ".join(f"{t:.4f}n {v:.4f}" for t, v in points)
    return f"pwl({text})"


def steps_of(first, changes):
    points = [(0.0, first)]
    for start, level in changes:
        if level != points[-1][1]:
            points += [(start, points[-1][1]), (start + EDGE_NS, level)]
    return points


def deck_body(vdd, segments, vctrl_source=None, temp=None, kick=0.1):
    therm = []
    for bit in range(15):
        level = lambda band: vdd if band > bit else 0.0
        points = steps_of(level(segments[0][2]), [(start, level(band)) for start, _, band, _, _ in segments[1:]])
        therm.append(f"vt{bit} t{bit} 0 {pwl(points)}" if len(points) > 1 else f"vt{bit} t{bit} 0 dc {points[0][1]}")
    code = [vdd if DAC_CODE >> bit & 1 else 0.0 for bit in range(4)]
    thermometer = " ".join(f"t{bit}" for bit in range(15))
    if vctrl_source is None:
        vctrl = steps_of(segments[0][3], [(start, v) for start, _, _, v, _ in segments[1:]])
        vctrl_source = f"vc vctrl 0 {pwl(vctrl)}"
    return f"""
{f".temp {temp}" if temp is not None else ""}
vddt vddt 0 {vdd}
vddd vddd 0 {vdd}
vddl vdd 0 {vdd}
{vctrl_source}
vd0 d0 0 {code[0]}
vd1 d1 0 {code[1]}
vd2 d2 0 {code[2]}
vd3 d3 0 {code[3]}
ven en 0 {vdd}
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

{"" if kick is None else f".ic v(outp)={vdd / 2 + kick} v(outn)={vdd / 2 - kick}"}
"""


def transient(corner, name, title, body, stop, saves):
    step = 1.0 / (50 * FMAX_HZ)
    control = f"""
save {" ".join(saves)}
tran {step * 1e12:.3f}p {stop:.3f}n
wrdata {name}.txt {" ".join(saves)}
"""
    spice.run(corner, name, spice.deck(corner, title, body, control))
    return spice.read_table(corner.dir / f"{name}.txt")


def handle(device, model):
    return f"@m.{device}.msky130_fd_pr__{model}_01v8"


def column(table, key):
    names = {key.lower()}
    if key.lower().startswith("i(") and key.endswith(")"):
        names.add(key[2:-1].lower() + "#branch")
    for name, values in table.items():
        if name.lower() in names:
            return values
    raise spice.SimulationError(f"no vector {key} in the data")


def node(table, name, time):
    if name == "0":
        return np.zeros_like(time)
    return column(table, f"v({name})")


def window_frequency(time, vdiff, band, v, start, stop):
    try:
        return measure.frequency(time, vdiff, 0.0, start=start * 1e-9, stop=stop * 1e-9)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"band {band} at vctrl {v:.3f} V: {error}") from error


def tuning(corner, vlevels, hold_v):
    """The main deck: every band swept over vctrl, each band following its neighbour."""
    segments, stop = schedule(list(range(BANDS)), vlevels)
    devices = stress_devices()
    saves = {"v(outp)", "v(outn)", "i(vddt)"}
    for device, (model, *_terminals) in CORE.items():
        saves |= {f"{handle('xtank.' + device, model)}[vdsat]", f"{handle('xtank.' + device, model)}[id]"}
    for terminals in devices.values():
        saves |= {f"v({name})" for name in terminals if name != "0"}
    saves = sorted(saves)
    table = transient(corner, "osc_tuning", "osc bands 0 to 15", deck_body(corner.vdd, segments), stop, saves)
    time = column(table, "time")
    vdiff = column(table, "v(outp)") - column(table, "v(outn)")

    result = {"curves": {}, "amplitude": [], "current": [], "conduction": {}, "sat": [], "pair": {},
              "settle": [], "hold_amplitude": {}}
    for start, stop_, band, v, measured in segments:
        window = (time >= measured * 1e-9) & (time <= stop_ * 1e-9)
        peak = np.max(np.abs(vdiff[window]))
        if peak < AMPLITUDE_MIN_V:
            raise spice.SimulationError(f"band {band} at vctrl {v:.3f} V: no oscillation ({peak:.3g} V peak)")
        frequency = window_frequency(time, vdiff, band, v, measured, stop_)
        error = measure_osc.settling_error(time, vdiff, measured * 1e-9, stop_ * 1e-9)
        result["settle"].append(abs(error))
        result["curves"].setdefault(band, []).append((v, frequency))
        result["amplitude"].append(peak)
        for device, terminals in devices.items():
            waves = [node(table, name, time)[window] for name in terminals]
            pair = measure_osc.largest_pair(dict(zip("dgsb", waves)))
            result["pair"][device] = max(pair, result["pair"].get(device, 0.0))
        for device, (model, drain, gate, source, _) in CORE.items():
            current = column(table, f"{handle('xtank.' + device, model)}[id]")[window]
            vds = node(table, drain, time)[window] - node(table, source, time)[window]
            vdsat = column(table, f"{handle('xtank.' + device, model)}[vdsat]")[window]
            result["sat"].append(measure_osc.saturation_margin(vds, vdsat, current))
            if abs(v - hold_v) < 1e-9:
                share = measure_osc.conduction_share(time[window], current, CONDUCTING_SHARE)
                result["conduction"].setdefault(band, []).append(share)
        if abs(v - hold_v) < 1e-9:
            result["current"].append(-np.mean(column(table, "i(vddt)")[window]))
            result["hold_amplitude"][band] = peak
    return result


def startup(corner, hold_v):
    """Peak reached by each band within STARTUP_NS of a small kick from its own bias point."""
    segments = [(0.0, 1.0, 0, hold_v, 0.0)]
    body = deck_body(corner.vdd, segments, kick=STARTUP_KICK_V / 2)
    runs = []
    for band in range(BANDS):
        runs.append("\n".join(f"alter vt{bit} dc = {corner.vdd if band > bit else 0.0}" for bit in range(15)))
        runs.append(f"tran {1e12 / (50 * FMAX_HZ):.3f}p {STARTUP_NS}n\n"
                    f"wrdata osc_start{band}.txt v(outp) v(outn)")
    control = "save v(outp) v(outn)\n" + "\n".join(runs)
    spice.run(corner, "osc_start", spice.deck(corner, "start-up of every band", body, control))
    late, earlier = [], []
    for band in range(BANDS):
        table = spice.read_table(corner.dir / f"osc_start{band}.txt")
        time = column(table, "time")
        vdiff = column(table, "v(outp)") - column(table, "v(outn)")
        last = time >= (STARTUP_NS - 1.0) * 1e-9
        before = (time >= (STARTUP_NS - 3.0) * 1e-9) & (time < (STARTUP_NS - 2.0) * 1e-9)
        if np.count_nonzero(last) < 3 or np.count_nonzero(before) < 3:
            raise spice.SimulationError(f"start-up of band {band} ended early")
        late.append(np.max(np.abs(vdiff[last])))
        earlier.append(np.max(np.abs(vdiff[before])))
    return np.array(late), np.array(earlier)


def hold_points(corner, name, title, bands, hold_v, vdd=None, temp=None):
    """Frequency of each band at the hold voltage, in a deck of its own supply or temperature."""
    vdd = corner.vdd if vdd is None else vdd
    segments, time = [], AUX_START_NS
    for band in bands:
        segments.append((time, time + AUX_LEVEL_NS, band, hold_v, time + AUX_LEVEL_NS - WINDOW_NS))
        time += AUX_LEVEL_NS
    table = transient(corner, name, title, deck_body(vdd, segments, temp=temp), time, ["v(outp)", "v(outn)"])
    t = column(table, "time")
    vdiff = column(table, "v(outp)") - column(table, "v(outn)")
    frequencies, settle = [], []
    for start, stop, band, v, measured in segments:
        settle.append(abs(measure_osc.settling_error(t, vdiff, measured * 1e-9, stop * 1e-9)))
        frequencies.append(window_frequency(t, vdiff, band, v, measured, stop))
    return np.array(frequencies), settle


def vctrl_ripple(corner, hold_v):
    """Ripple on vctrl with the loop filter on it, fed from a high-impedance source as the pump is."""
    segments = [(AUX_START_NS, AUX_START_NS + RIPPLE_NS, RIPPLE_BAND, hold_v, AUX_START_NS)]
    source = f"""vset vset 0 {hold_v}
rset vset vctrl 1meg
xlf vctrl 0 lf
.ic v(vctrl)={hold_v} v(xlf.mid)={hold_v}"""
    stop = AUX_START_NS + RIPPLE_NS
    table = transient(corner, "osc_ripple", "vctrl ripple through the loop filter",
                      deck_body(corner.vdd, segments, vctrl_source=source), stop, ["v(outp)", "v(outn)", "v(vctrl)"])
    t = column(table, "time")
    return measure_osc.ripple(t, column(table, "v(vctrl)"), AUX_START_NS * 1e-9, stop * 1e-9)


def quality(corner, hold_v):
    """Loaded Q of each band with the core scaled out, against the coil alone at the same frequency.

    The four core devices are scaled by 1e-3 at the bias point, so what loads the coil is the bank, the
    varactor, the bias network and the buffer and divider inputs.
    """
    segments = [(0.0, 1.0, 0, hold_v, 0.0)]
    body = deck_body(corner.vdd, segments, kick=None)
    body += f"""
iac outn outp dc 0 ac 1
xcoilonly cp cn 0 coil
icoil cn cp dc 0 ac 1
rcoil cn 0 1g
"""
    alters = [f"alter {handle('xtank.' + device, model)}[m] = 1e-3" for device, (model, *_rest) in CORE.items()]
    for band in range(BANDS):
        alters.append("\n".join(f"alter vt{bit} dc = {corner.vdd if band > bit else 0.0}" for bit in range(15)))
        alters.append(f"ac lin 901 2.5g 7g\n"
                      "let zre = real(v(outp) - v(outn))\nlet zim = imag(v(outp) - v(outn))\n"
                      "let cre = real(v(cp) - v(cn))\nlet cim = imag(v(cp) - v(cn))\n"
                      f"wrdata osc_q{band}.txt zre zim cre cim")
    control = "\n".join(alters)
    spice.run(corner, "osc_q", spice.deck(corner, "tank loss by band", body, control))
    q_eff, q_coil = [], []
    for band in range(BANDS):
        table = spice.read_table(corner.dir / f"osc_q{band}.txt")
        freq = column(table, "frequency")
        z = np.hypot(column(table, "zre"), column(table, "zim"))
        centre, q = measure_osc.loaded_q(freq, z)
        q_eff.append(q)
        q_coil.append(float(np.interp(centre, freq, column(table, "cim") / column(table, "cre"))))
    return np.array(q_eff), np.array(q_coil)


def main():
    corner = spice.Corner()
    low_trip, high_trip = vmon_trips(corner)
    low, high = low_trip + VMON_ALLOWANCE, high_trip - VMON_ALLOWANCE
    vlevels, hold_v = levels(corner, low, high)

    result = tuning(corner, vlevels, hold_v)
    peaks, earlier = startup(corner, hold_v)
    final = np.array([result["hold_amplitude"][band] for band in range(BANDS)])
    started = (peaks >= STARTED_SHARE * final) | (peaks > GROWING * earlier)
    spice.figure("bands_started", np.count_nonzero(started))
    spice.figure("startup_share_min_pct", 100 * np.min(peaks / final))

    hold_f, band_low, band_high, per_band = [], [], [], []
    for band in range(BANDS):
        points = result["curves"].get(band, [])
        if len(points) != len(vlevels):
            raise spice.SimulationError(f"band {band} has no whole tuning curve")
        v, f = np.array(sorted(points)).T
        hold_f.append(np.interp(hold_v, v, f))
        band_low.append(np.interp(low, v, f))
        band_high.append(np.interp(high, v, f))
        per_band.append((v, f))
    with open(corner.dir / "tuning.csv", "w") as handle_:
        handle_.write("band,vctrl_v,freq_hz\n")
        for band, (v, f) in enumerate(per_band):
            handle_.writelines(f"{band},{level:.4f},{value:.6e}\n" for level, value in zip(v, f))
    steps = measure_osc.band_steps(hold_f)
    overlaps = measure_osc.overlap_pct(band_low, band_high, hold_f)
    fmin, fmax = measure_osc.tuning_range(band_low, band_high)

    spice.figure("vmon_low_v", low_trip)
    spice.figure("vmon_high_v", high_trip)
    spice.figure("fmin_ghz", fmin / 1e9)
    spice.figure("fmax_ghz", fmax / 1e9)
    spice.figure("overlap_pct", np.min(overlaps))
    spice.figure("step_mhz", np.mean(steps) / 1e6)

    below_all, above_all, ratios, gains = [], [], [], []
    for band, (v, f) in enumerate(per_band):
        try:
            below, above = measure_osc.reach_steps(v, f, hold_v, low, high, steps[band])
            gain = measure_osc.kvco(v, f, hold_v)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {band}: {error}") from error
        # a curve that stops rising inside the lock range has no flatness; the row is then left unmeasured
        try:
            ratios.append(measure_osc.kvco_ratio(v, f, hold_v, steps[band]))
        except measure.MeasureError as error:
            ratios.append(None)
            print(f"osc: band {band}: {error}", file=sys.stderr)
        below_all.append(below)
        above_all.append(above)
        gains.append(gain)
        spice.figure(f"hold_ghz_b{band}", hold_f[band] / 1e9)
        spice.figure(f"reach_below_steps_b{band}", below)
        spice.figure(f"reach_above_steps_b{band}", above)
        spice.figure(f"kvco_mhz_per_v_b{band}", gain / 1e6)
        if ratios[-1] is not None:
            spice.figure(f"kvco_ratio_b{band}", ratios[-1])
        spice.figure(f"conduction_pct_b{band}", 100 * max(result["conduction"][band]))
    spice.figure("reach_min_below_steps", np.min(below_all))
    spice.figure("reach_min_above_steps", np.min(above_all))
    if all(ratio is not None for ratio in ratios):
        spice.figure("kvco_ratio", max(ratios))
    spice.figure("kvco_mhz_per_v", np.min(gains) / 1e6)
    spice.figure("kvco_max_mhz_per_v", np.max(gains) / 1e6)
    spice.figure("conduction_max_pct", 100 * max(max(shares) for shares in result["conduction"].values()))
    spice.figure("sat_margin_v", np.min(result["sat"]))
    worst = max(result["pair"], key=result["pair"].get)
    print(f"osc: largest terminal pair on {worst}", file=sys.stderr)
    spice.figure("vmax_pair_v", result["pair"][worst])
    spice.figure("vmax_pair_core_v", max(result["pair"][f"xtank.{name}"] for name in CORE))
    spice.figure("amplitude_min_vpk_diff", np.min(result["amplitude"]))
    spice.figure("amplitude_max_vpk_diff", np.max(result["amplitude"]))
    spice.figure("tank_ma", np.mean(result["current"]) * 1e3)

    q_eff, q_coil = quality(corner, hold_v)
    for band in range(BANDS):
        spice.figure(f"q_eff_b{band}", q_eff[band])
    spice.figure("q_eff_min", np.min(q_eff))
    spice.figure("q_share_min_pct", 100 * np.min(q_eff / q_coil))

    settle = list(result["settle"])
    low_supply, more = hold_points(corner, "osc_push_low", "supply low", PUSH_BANDS, hold_v, vdd=corner.vdd - PUSH_V)
    settle += more
    high_supply, more = hold_points(corner, "osc_push_high", "supply high", PUSH_BANDS, hold_v,
                                    vdd=corner.vdd + PUSH_V)
    settle += more
    spice.figure("pushing_mhz_per_v",
                 measure_osc.pushing(low_supply, high_supply, corner.vdd - PUSH_V, corner.vdd + PUSH_V) / 1e6)

    cold, more = hold_points(corner, "osc_cold", f"hold points at {DRIFT_TEMPS[0]:g} C", range(BANDS), hold_v,
                             temp=DRIFT_TEMPS[0])
    settle += more
    hot, more = hold_points(corner, "osc_hot", f"hold points at {DRIFT_TEMPS[1]:g} C", range(BANDS), hold_v,
                            temp=DRIFT_TEMPS[1])
    settle += more
    drift = (hot - cold) / steps
    for band in range(BANDS):
        spice.figure(f"drift_steps_b{band}", drift[band])
    spice.figure("drift_margin_steps", measure_osc.drift_margin(below_all, above_all, drift))

    spice.figure("vctrl_ripple_mv", vctrl_ripple(corner, hold_v) * 1e3)

    # a bias still moving while a window was timed shows as a difference between its halves
    spice.figure("settle_max_mhz", np.max(settle) / 1e6)



if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
