"""Temperature drift with frozen codes: the band chosen at one end of the temperature range, held at the other.

Every band that the search and the lock verdicts can choose for 121.9, 125 or 128.1 MHz at one temperature must
still reach 32 times the reference at the other temperature, inside the vmon window narrowed by the osc bench's
offset allowance. reach_min_steps is the least reach left, in band steps at the held temperature, from -40 C to
125 C and from 125 C to -40 C, and lock holds while it is 0 or more.
"""

import re
import sys

import numpy as np

from bench import osc, spice, window
import measure
from measure import drift as measure_drift, osc as measure_osc, window as measure_window

TEMPERATURES = {"cold": -40.0, "hot": 125.0}
ORDERS = (("cold", "hot"), ("hot", "cold"))

# 32 times the reference at 121.9, 125 and 128.1 MHz
TARGETS_HZ = {"ref121": 3.9008e9, "ref125": 4.0e9, "ref128": 4.0992e9}

# the whole reference range on a 1 MHz grid, reported beside the three references
RANGE_STEP_HZ = 1e6

# The bands to simulate are predicted from the small-signal resonance at rest, which lies above the
# oscillation on the extracted tank by 1.07 to 1.44 % at -40 C and 0.43 to 0.68 % at 125 C (tt, bands 2 to
# 9, falling with the band code). Every band that the search can end on with the prediction off by this
# many steps is swept at every level, and one more band either side at the hold point gives their steps
# and the search's next trial. The measurement fails if a band that it needs is missing.
RESONANCE_RATIO = {-40.0: 1.0125, 125.0: 1.0055}
PLAN_MARGIN_STEPS = 0.5

# The osc bench settles 2.0 ns after a vctrl step of at most 0.2 V. The steps between window levels reach
# 0.45 V and kick vr by about 35 mV, which decays with about 2.4 ns (tt at -40 C), so the settle grows in
# proportion to the step.
LEVEL_STEP_V = 0.2

SURVEY_START_HZ = 2.5e9
SURVEY_STOP_HZ = 5.5e9
SURVEY_POINTS = 61


def temperature_corner(corner, name, temp):
    """The corner moved to its own folder at temp.

    The header is the corner's own copy with only its .temp line replaced, so process, supply, res and cap
    stay the corner's.
    """
    moved = spice.in_folder(corner, name)
    lines = corner.header.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.IGNORECASE)]
    if len(found) != 1:
        raise spice.SimulationError(f"{corner.header}: {len(found)} .temp lines where one was expected")
    lines[found[0]] = f".temp {temp:g}"
    moved.header = moved.dir / "header.spice"
    moved.header.write_text("\n".join(lines) + "\n")
    moved.temp = temp
    return moved


def window_trips(corner):
    """vmon and vnear trips from a rising dc sweep of vctrl, loaded as in the window bench."""
    body = [f"vctrl vctrl 0 {corner.vdd / 2:g}"] + window.monitor_lines(corner.vdd)
    saves = " ".join(f"v({name})" for name in window.OUTPUTS)
    control = f"dc vctrl 0 {corner.vdd:g} {window.STEP:g}\nwrdata window_up.dat {saves}"
    spice.run(corner, "window_dc", spice.deck(corner, f"vmon and vnear trips at {corner.temp:g} C", "\n".join(body), control))
    table = spice.read_table(corner.dir / "window_up.dat")
    found = {}
    for name, edge in measure_window.EDGES.items():
        try:
            found[name] = measure.trip_point(table["v-sweep"], table[f"v({name})"], corner.vdd / 2, edge)
        except (KeyError, measure.MeasureError) as error:
            raise spice.SimulationError(f"{corner.temp:g} C: {name} over vctrl 0 to {corner.vdd:g} V: {error}") from error
    return found


def survey(corner):
    """Window trips, and the resonance of every band at rest with vctrl at the hold point."""
    vdd = corner.vdd
    trips = window_trips(corner)
    therm = [f"vt{bit} t{bit} 0 0" for bit in range(15)]
    body = osc.oscillator(vdd, vdd, f"{vdd / 2}", therm, vdd) + "iac outn outp dc 0 ac 1\n"
    control = []
    for band in range(osc.BANDS):
        if band:
            control.append(f"alter vt{band - 1} dc = {vdd}")
        control += [f"ac lin {SURVEY_POINTS} {SURVEY_START_HZ:.4e} {SURVEY_STOP_HZ:.4e}",
                    f"wrdata survey_{band}.txt real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn))"]
    spice.run(corner, "survey", spice.deck(corner, f"drift tank at rest at {corner.temp:g} C", body, "\n".join(control)))

    predicted = []
    for band in range(osc.BANDS):
        table = spice.read_table(corner.dir / f"survey_{band}.txt")
        vdiff = sum(sign * (osc.column(table, f"real(v({node}))") + 1j * osc.column(table, f"imag(v({node}))"))
                    for sign, node in ((1, "outp"), (-1, "outn")))
        try:
            predicted.append(measure_osc.resonance(osc.column(table, "frequency"), 1 / vdiff)[0])
        except measure.MeasureError as error:
            raise spice.SimulationError(f"{corner.temp:g} C band {band} at rest: {error}") from error
    return trips, np.array(predicted)


def band_plan(predictions, hold_v, vlevels):
    """Bands and their levels at one temperature, the same bands at every temperature."""
    cycles = measure_drift.SEARCH_CYCLES
    swept = set()
    for predicted in predictions:
        steps = measure_osc.band_steps(predicted)
        margin = PLAN_MARGIN_STEPS * float(np.mean(steps))
        low = min(TARGETS_HZ.values()) * (cycles - 2) / cycles - margin
        high = max(TARGETS_HZ.values()) * (cycles - 1) / cycles + float(np.max(steps)) + margin
        swept.update(band for band, f in enumerate(predicted) if low <= f <= high)
    if not swept:
        raise spice.SimulationError("no band is predicted near the targets")
    first, last = max(min(swept) - 1, 0), min(max(swept) + 1, osc.BANDS - 1)
    return [(band, vlevels if band in swept else [hold_v]) for band in range(first, last + 1)]


def window_levels(corner, trips):
    """vmon window narrowed by the offset allowance, the vnear trips and the hold point, in order."""
    low = trips["vlow"] + osc.VMON_ALLOWANCE
    high = trips["vhigh"] - osc.VMON_ALLOWANCE
    return [low, trips["vnear_low"], corner.vdd / 2, trips["vnear_high"], high]


def schedule(plan):
    """Band and vctrl segments as osc.schedule makes them, each band at its own levels.

    Each band starts from the end of its levels nearer the last one, and the bands only rise.
    """
    segments = []
    time = osc.START_NS
    last = None
    for band, levels in plan:
        order = sorted(levels)
        if last is not None and abs(order[-1] - last) < abs(order[0] - last):
            order = order[::-1]
        for position, v in enumerate(order):
            step = 0.0 if last is None else abs(v - last)
            settle = osc.LEVEL_SETTLE_NS * max(1.0, step / LEVEL_STEP_V)
            settle += osc.BAND_SETTLE_NS if position == 0 else 0.0
            segments.append((time, time + settle + osc.LEVEL_MEASURE_NS, band, v, time + settle))
            time += settle + osc.LEVEL_MEASURE_NS
            last = v
    return segments, time


def tuning_deck(corner, plan):
    """Frequency of every band at its levels, and the windows whose bias had not settled."""
    segments, stop = schedule(plan)
    bands = [band for band, _ in plan]
    step = 1.0 / (50 * osc.FMAX_HZ)
    saves = ["v(outp)", "v(outn)"] + osc.node_vectors(set(osc.TOLERANCE_V) | set(osc.FOLLOWED.values()))
    control = f"""
save {" ".join(saves)}
tran {step * 1e12:.3f}p {stop:.3f}n
wrdata drift.txt {" ".join(saves)}
"""
    title = f"drift bands {bands[0]} to {bands[-1]} at {corner.temp:g} C"
    spice.run(corner, "drift", spice.deck(corner, title, osc.deck_body(corner, segments), control))
    table = spice.read_table(corner.dir / "drift.txt")
    time = osc.column(table, "time")
    vdiff = osc.column(table, "v(outp)") - osc.column(table, "v(outn)")
    settled = osc.settled_values(table)

    curves, unsettled, shares = {}, [], []
    for _, stop, band, v, measured in segments:
        try:
            f, _ = measure_osc.oscillation(time, vdiff, measured * 1e-9, stop * 1e-9, osc.AMPLITUDE_MIN_V)
            edges = measure_osc.cycle_edges(time, vdiff, measured * 1e-9, stop * 1e-9)
            offsets = osc.window_offsets(table, time, edges, settled)
            node, offset, share = measure_osc.worst_offset(offsets, osc.TOLERANCE_V)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"{corner.temp:g} C band {band} at vctrl {v:.3f} V: {error}") from error
        curves.setdefault(band, []).append((v, f))
        shares.append(share)
        if share > 1:
            unsettled.append(f"{corner.temp:g} C band {band} at vctrl {v:.3f} V: {node} "
                             f"{offset * 1e3:+.1f} mV from its operating point")
    return {band: tuple(np.array(points).T) for band, points in curves.items()}, unsettled, max(shares)


def main():
    corner = spice.Corner()
    print(f"run: tank, coil, vco_dac, vmon, vnear, outbuf and div_cml transistors, corner {corner.name} "
          f"at {' and '.join(f'{temp:g}' for temp in TEMPERATURES.values())} C", flush=True)
    print(f"netlist: {osc.TankDevices(corner).summary()}", flush=True)
    corners = {name: temperature_corner(corner, name, temp) for name, temp in TEMPERATURES.items()}

    # window trips and predicted bands, both temperatures side by side
    surveyed = dict(zip(corners, spice.side_by_side([lambda c=c: survey(c) for c in corners.values()], 2)))
    vlevels = {name: window_levels(corners[name], trips) for name, (trips, _) in surveyed.items()}
    predictions = [predicted / RESONANCE_RATIO[corners[name].temp] for name, (_, predicted) in surveyed.items()]
    plans = {name: band_plan(predictions, corner.vdd / 2, vlevels[name]) for name in corners}
    bands = [band for band, _ in plans["cold"]]

    # tuning of the chosen bands
    runs = spice.side_by_side([lambda name=name: tuning_deck(corners[name], plans[name]) for name in corners], 2)
    unsettled = [problem for _, found, _ in runs for problem in found]
    tunings = {}
    for name, (curves, _, _) in zip(corners, runs):
        low, inner_low, hold, inner_high, high = vlevels[name]
        try:
            tunings[name] = measure_drift.Tuning(curves, hold, inner_low, inner_high, low, high)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"{name}: {error}") from error

    with open(corner.dir / "tuning.csv", "w") as handle:
        handle.write("temp_c,band,vctrl_v,freq_hz\n")
        for name, tuning in tunings.items():
            for band, (vctrl, freq) in tuning.curves.items():
                handle.writelines(f"{TEMPERATURES[name]:g},{band},{v:.4f},{f:.6e}\n" for v, f in zip(vctrl, freq))

    # frozen codes in both orders
    try:
        cases = {(first, second, label): measure_drift.frozen_reach(tunings[first], tunings[second], target)
                 for first, second in ORDERS for label, target in TARGETS_HZ.items()}
        shift = measure_drift.hold_shift(tunings["cold"], tunings["hot"])
        lowest, highest = min(TARGETS_HZ.values()), max(TARGETS_HZ.values())
        grid = np.linspace(lowest, highest, int(round((highest - lowest) / RANGE_STEP_HZ)) + 1)
        sweep = {(first, second, target): measure_drift.frozen_reach(tunings[first], tunings[second], target)
                 for first, second in ORDERS for target in grid}
        least = measure_drift.least_reach(cases)
        by_order = {order: measure_drift.least_reach({key: value for key, value in cases.items() if key[:2] == order})
                    for order in ORDERS}
        by_target = {key: measure_drift.least_reach({key: value}) for key, value in cases.items()}
        least_any = measure_drift.least_reach(sweep)
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error)) from error

    with open(corner.dir / "drift.csv", "w") as handle:
        handle.write("calibrated,held,ref,band,below_steps,above_steps\n")
        for (first, second, label), by_band in cases.items():
            handle.writelines(f"{TEMPERATURES[first]:g},{TEMPERATURES[second]:g},{label},{band},{below:.4f},{above:.4f}\n"
                              for band, (below, above) in by_band.items())

    # figures
    for name, (trips, _) in surveyed.items():
        for trip, value in trips.items():
            spice.figure(f"{trip}_v_{name}", value)
    spice.figure("band_first", bands[0])
    spice.figure("band_last", bands[-1])
    for band in bands:
        for name, tuning in tunings.items():
            spice.figure(f"hold_ghz_b{band}_{name}", tuning.at(band, tuning.hold_v) / 1e9)
    for band, value in shift.items():
        spice.figure(f"hold_shift_steps_b{band}", value)
    spice.figure("hold_shift_max_steps", measure.worst(list(shift.values())))
    ratios = [surveyed[name][1][band] / RESONANCE_RATIO[TEMPERATURES[name]] / tuning.at(band, tuning.hold_v)
              for name, tuning in tunings.items() for band in tuning.curves]
    spice.figure("settle_share_max", max(share for _, _, share in runs))
    spice.figure("prediction_ratio_min", min(ratios))
    spice.figure("prediction_ratio_max", max(ratios))
    if unsettled:
        print("drift: bias not settled, reach figures withheld (drift.csv holds them):\n" + "\n".join(unsettled),
              file=sys.stderr, flush=True)
    else:
        for (first, second, label), (_, band, steps) in by_target.items():
            spice.figure(f"reach_{first}_{second}_steps_{label}", steps)
            spice.figure(f"reach_{first}_{second}_band_{label}", band)
        for (first, second), (_, _, steps) in by_order.items():
            spice.figure(f"reach_{first}_{second}_steps", steps)
        key, band, steps = least
        spice.figure("reach_band", band)
        spice.figure("reach_ref_mhz", TARGETS_HZ[key[2]] / 32e6)
        spice.figure("reach_min_steps", steps)
        spice.figure("reach_any_ref_steps", least_any[2])
        spice.figure("reach_any_ref_mhz", least_any[0][2] / 32e6)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
