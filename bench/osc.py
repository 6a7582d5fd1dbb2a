"""Tuning curves of every band at one corner, with vctrl inside the vmon window."""

import sys

import numpy as np

from bench import measure, measure_osc, spice

DAC_CODE = 8
BANDS = 16
BANDS_PER_DECK = 16

# vmon offset allowance, an estimate: the window is narrowed by this much at each end
VMON_ALLOWANCE = 0.02

START_NS = 15.0
BAND_SETTLE_NS = 2.0
LEVEL_SETTLE_NS = 1.5
LEVEL_MEASURE_NS = 1.5
EDGE_NS = 0.1
FMAX_HZ = 4.6e9

# a level below this differential peak counts as a dead oscillator
AMPLITUDE_MIN_V = 0.2

CORE = {"xmn1": ("outp", "gn1", "vss"), "xmn2": ("outn", "gn2", "vss"),
        "xmp1": ("outp", "gp1", "vdd"), "xmp2": ("outn", "gp2", "vdd")}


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
    inner = [hold + offset for offset in (-0.4, -0.2, 0.0, 0.2, 0.4)]
    inner = [v for v in inner if low + 0.05 < v < high - 0.05]
    return [low] + inner + [high], hold


def schedule(bands, vlevels):
    """Band and vctrl segments (start, stop, band, vctrl, measured) of one deck, serpentine over vctrl."""
    segments = []
    time = START_NS
    for index, band in enumerate(bands):
        order = vlevels if index % 2 == 0 else vlevels[::-1]
        for position, v in enumerate(order):
            settle = LEVEL_SETTLE_NS + (BAND_SETTLE_NS if position == 0 else 0.0)
            segments.append((time, time + settle + LEVEL_MEASURE_NS, band, v, time + settle))
            time += settle + LEVEL_MEASURE_NS
    return segments, time


def pwl(points):
    text = " ".join(f"{t:.4f}n {v:.4f}" for t, v in points)
    return f"pwl({text})"


def deck_body(corner, segments):
    vdd = corner.vdd
    first_v = segments[0][3]
    vctrl = [(0.0, first_v)]
    for start, _, _, v, _ in segments[1:]:
        vctrl += [(start, vctrl[-1][1]), (start + EDGE_NS, v)]
    therm = []
    for bit in range(15):
        points = [(0.0, vdd if segments[0][2] > bit else 0.0)]
        for start, _, band, _, _ in segments[1:]:
            level = vdd if band > bit else 0.0
            if level != points[-1][1]:
                points += [(start, points[-1][1]), (start + EDGE_NS, level)]
        therm.append(f"vt{bit} t{bit} 0 {pwl(points)}")
    code = [vdd if DAC_CODE >> bit & 1 else 0.0 for bit in range(4)]
    thermometer = " ".join(f"t{bit}" for bit in range(15))
    return f"""
vddt vddt 0 {vdd}
vddd vddd 0 {vdd}
vddl vdd 0 {vdd}
vc vctrl 0 {pwl(vctrl)}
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

.ic v(outp)={vdd / 2 + 0.1} v(outn)={vdd / 2 - 0.1}
"""


def run_deck(corner, name, bands, vlevels):
    segments, stop = schedule(bands, vlevels)
    step = 1.0 / (50 * FMAX_HZ)
    saves = ["v(outp)", "v(outn)", "v(vctrl)", "i(vddt)"]
    for device, (_, gate, _) in CORE.items():
        model = "nfet" if device.startswith("xmn") else "pfet"
        handle = f"@m.xtank.{device}.msky130_fd_pr__{model}_01v8"
        saves += [f"v(xtank.{gate})", f"{handle}[vdsat]", f"{handle}[id]"]
    control = f"""
save {" ".join(saves)}
tran {step * 1e12:.3f}p {stop:.3f}n
wrdata {name}.txt {" ".join(saves)}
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


def main():
    corner = spice.Corner()
    low_trip, high_trip = vmon_trips(corner)
    low, high = low_trip + VMON_ALLOWANCE, high_trip - VMON_ALLOWANCE
    vlevels, hold_v = levels(corner, low, high)

    curves = {}
    stress = {"sat": [], "pair": [], "amplitude": [], "current": []}
    for first in range(0, BANDS, BANDS_PER_DECK):
        bands = list(range(first, first + BANDS_PER_DECK))
        table, segments = run_deck(corner, f"osc_{first}", bands, vlevels)
        time = column(table, "time")
        vdiff = column(table, "v(outp)") - column(table, "v(outn)")
        vdd = np.full_like(time, corner.vdd)
        for start, stop, band, v, measured in segments:
            window = (time >= measured * 1e-9) & (time <= stop * 1e-9)
            try:
                f = measure.frequency(time, vdiff, 0.0, start=measured * 1e-9, stop=stop * 1e-9)
            except measure.MeasureError as error:
                raise spice.SimulationError(f"band {band} at vctrl {v:.3f} V: {error}") from error
            peak = np.max(np.abs(vdiff[window]))
            if peak < AMPLITUDE_MIN_V:
                raise spice.SimulationError(f"band {band} at vctrl {v:.3f} V: no oscillation ({peak:.3g} V peak)")
            curves.setdefault(band, []).append((v, f))
            if abs(v - hold_v) > 1e-9:
                continue
            stress["amplitude"].append(peak)
            stress["current"].append(-np.mean(column(table, "i(vddt)")[window]))
            for device, (drain, gate, source) in CORE.items():
                model = "nfet" if device.startswith("xmn") else "pfet"
                handle = f"@m.xtank.{device}.msky130_fd_pr__{model}_01v8"
                vd = column(table, f"v({drain})")[window]
                vg = column(table, f"v(xtank.{gate})")[window]
                vs = vdd[window] if source == "vdd" else np.zeros_like(vd)
                stress["sat"].append(measure_osc.saturation_margin(
                    vd - vs, column(table, f"{handle}[vdsat]")[window], column(table, f"{handle}[id]")[window]))
                stress["pair"].append(measure_osc.largest_pair(
                    {"d": vd, "g": vg, "s": vs, "b": vs}))

    missing = [band for band in range(BANDS) if len(curves.get(band, [])) != len(vlevels)]
    if missing:
        raise spice.SimulationError(f"bands without a whole tuning curve: {missing}")
    hold_f, band_low, band_high, per_band = [], [], [], []
    for band in range(BANDS):
        v, f = np.array(sorted(curves[band])).T
        hold_f.append(np.interp(hold_v, v, f))
        band_low.append(np.interp(low, v, f))
        band_high.append(np.interp(high, v, f))
        per_band.append((v, f))
    with open(corner.dir / "tuning.csv", "w") as handle:
        handle.write("band,vctrl_v,freq_hz\n")
        for band, (v, f) in enumerate(per_band):
            handle.writelines(f"{band},{level:.4f},{value:.6e}\n" for level, value in zip(v, f))
    steps = measure_osc.band_steps(hold_f)
    overlaps = measure_osc.overlap_pct(band_low, band_high, hold_f)

    spice.figure("vmon_low_v", low_trip)
    spice.figure("vmon_high_v", high_trip)
    spice.figure("fmin_ghz", band_low[-1] / 1e9)
    spice.figure("fmax_ghz", band_high[0] / 1e9)
    spice.figure("overlap_pct", np.min(overlaps))
    spice.figure("step_mhz", np.mean(steps) / 1e6)

    below_all, above_all, ratios, gains = [], [], [], []
    for band, (v, f) in enumerate(per_band):
        try:
            below, above = measure_osc.reach_steps(v, f, hold_v, low, high, steps[band])
            ratio = measure_osc.kvco_ratio(v, f, hold_v, steps[band])
            gain = measure_osc.kvco(v, f, hold_v)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {band}: {error}") from error
        below_all.append(below)
        above_all.append(above)
        ratios.append(ratio)
        gains.append(gain)
        spice.figure(f"hold_ghz_b{band}", hold_f[band] / 1e9)
        spice.figure(f"reach_below_steps_b{band}", below)
        spice.figure(f"reach_above_steps_b{band}", above)
        spice.figure(f"kvco_mhz_per_v_b{band}", gain / 1e6)
        spice.figure(f"kvco_ratio_b{band}", ratio)
    spice.figure("reach_min_below_steps", np.min(below_all))
    spice.figure("reach_min_above_steps", np.min(above_all))
    spice.figure("kvco_ratio", np.max(ratios))
    spice.figure("kvco_mhz_per_v", np.min(gains) / 1e6)
    spice.figure("kvco_max_mhz_per_v", np.max(gains) / 1e6)
    spice.figure("sat_margin_v", np.min(stress["sat"]))
    spice.figure("vmax_pair_v", np.max(stress["pair"]))
    spice.figure("amplitude_vpk_diff", np.min(stress["amplitude"]))
    spice.figure("amplitude_max_vpk_diff", np.max(stress["amplitude"]))
    spice.figure("tank_ma", np.mean(stress["current"]) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
