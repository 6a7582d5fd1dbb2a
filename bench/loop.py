"""Loop bench in two runs: the settling run with a fitted oscillator and divider, then ten reference cycles
of the whole transistor pll started in lock."""

import json
import re
import sys
from functools import partial

import numpy as np

from bench import blocks, loop_full, measure
from bench.measure_loop import (agreement_pct, average_power, count_error, drift, edge_lock_point,
                                lock_vctrl, net_charge, opposes, pulse_overlap, settled_errors, tuning_fit)
from bench.spice import ROOT, Corner, SimulationError, deck, figure, in_folder, run, side_by_side

FREF = 125e6
FREF_RANGE = (121.9e6, 128.1e6)
PERIOD = 1 / FREF
RATIO = 32
TARGET = RATIO * FREF
BANDS = 16
TRIM_CODE = 8
LEAD = 0.2e-9
CYCLES = 32
SOURCE_EDGE = 100e-12

# settling run: first length, then doubled once, until the drift bound is met. The centre point drifts
# by less than 2 ps at 160 cycles at tt, ss and ff, while the low point at tt drifts by 11 ps there and
# by 0.5 ps at 224, and the centre's run is the one the transistor runs wait for
SETTLE_CYCLES = {"centre": 160, "low": 224, "high": 224}
DRIFT_BOUND = 2e-12
SETTLE_STEP = 20e-12
# the stand-in has no fast node between edges, so the step may grow to 100 ps there. The truncation
# tolerance is tightened to 1 so that the stand-in's edges stay placed: at tt the last 32 errors then
# agree with a 20 ps run to 1.5 ps in 137 s of CPU, where the default gives 13 ps
SETTLE_MAX_STEP = 100e-12
SETTLE_TRTOL = 1
REFERENCE_START = 6e-9

# the stand-in's feedback edge: tanh of the phase sine, about 50 ps from 10 to 90 %
EDGE_SHARPNESS = 40
# phase held as a charge on 1 nF, so its current stays near the circuit's own
PHASE_SCALE = 1e-9

# vctrl points of the tuning fit, inside the vmon window, and the edge lock points' distance from a trip
EDGE_INSET = 0.05
INNER_STEP = 0.2
SEARCH_BANDS = (0, 8, 15)
# bands fitted around the search's estimate: the low edge point took the band two below it and the high
# edge point the band above it at tt, ss and ff
FIT_BELOW = 2
FIT_ABOVE = 1
# the tank's bias nodes still creep by about 3e-5 of frequency in 10 ns after 40 ns of start, well inside
# the tuning run's own start check
TUNING_START_NS = 40.0
# the varactor gates return to their follower-held bias through xrv with a time constant near 10 ns, so a
# level of the tuning fit settles for 16 ns before its frequency is read
FIT_LEVEL_NS = 16.0

# decks run side by side, each in its own folder: the three settling runs, the two halves of the tuning
# fit and the two ten-cycle runs, at most four at once
WORKERS = 3

# transistor run
PRESET_ERROR = 50e-12
PRE_CYCLES = 4
RUN_CYCLES = 10
# four feedback edges before the transistor runs start, the first at about 4 ns
PRE_RUN = 30e-9
STEP = 1 / (50 * TARGET)


def tspc_presets(instance, vdd, state):
    """A div_tspc at rest with its clock low."""
    return {f"{instance}.x": vdd * (not state), f"{instance}.y": vdd, f"{instance}.state": vdd * state}


class Blocks:
    """Block measurements at the corner that both runs and the model share."""

    def __init__(self, corner):
        self.corner = corner
        vdd = corner.vdd

        # band search at mid window beside the short block runs, then curves of the nearest bands across the
        # window in two runs side by side, with the lane drivers behind outbuf as their input pins
        middle = vdd / 2
        probe, short = side_by_side([
            partial(blocks.tuning, in_folder(corner, "search"), SEARCH_BANDS, [middle], start_ns=TUNING_START_NS,
                    lanes=False),
            partial(self.short_runs, in_folder(corner, "blocks"))], WORKERS)
        (self.low_trip, self.high_trip), (self.r_ohm, self.c1_f, self.c2_f), self.delay_s, self.buffer_s, \
            self.reference_s = short
        inverse = np.polyfit(SEARCH_BANDS, [1 / probe[band][0] ** 2 for band in SEARCH_BANDS], 2)
        estimate = 1 / np.sqrt(np.polyval(inverse, np.arange(BANDS)))
        centre = int(np.argmin(np.abs(estimate - TARGET)))
        self.bands = list(range(max(0, centre - FIT_BELOW), min(BANDS, centre + FIT_ABOVE + 1)))
        low, high = self.low_trip + EDGE_INSET, self.high_trip - EDGE_INSET
        self.levels = [low, low + INNER_STEP, high - INNER_STEP, high]
        if not low + INNER_STEP < high - INNER_STEP:
            raise SimulationError(f"vmon window {self.low_trip:.3f} to {self.high_trip:.3f} V is too narrow")
        split = (len(self.bands) + 1) // 2
        self.curves = {}
        for part in side_by_side([partial(blocks.tuning, in_folder(corner, f"fit_{index}"), bands, self.levels,
                                          start_ns=TUNING_START_NS, lanes=False, level_ns=FIT_LEVEL_NS)
                                  for index, bands in enumerate((self.bands[:split], self.bands[split:]))
                                  if bands], WORKERS):
            self.curves.update(part)

    @staticmethod
    def short_runs(corner):
        return (blocks.vmon_trips(corner), blocks.filter_values(corner), blocks.divider_delay(corner, TARGET),
                blocks.buffer_delay(corner, lambda node: feedback_load(node, "probe")),
                blocks.buffer_delay(corner, lambda node: reference_load(node, "probe"), edge=SOURCE_EDGE))

    def lock_points(self):
        """(name, band, fref, vctrl, how it was chosen) for the centre lock point and both window edges."""
        points = []
        best = None
        for band in self.bands:
            try:
                vctrl, _ = lock_vctrl(self.levels, self.curves[band], TARGET)
            except measure.MeasureError:
                continue
            if self.levels[0] <= vctrl <= self.levels[-1]:
                distance = abs(vctrl - self.corner.vdd / 2)
                if best is None or distance < best[0]:
                    best = (distance, band, vctrl)
        if best is None:
            raise SimulationError("no band locks to 4.0 GHz inside the vmon window")
        points.append(("centre", best[1], FREF, best[2],
                       f"band {best[1]} at 125 MHz, its lock point nearest vdd/2"))

        for name, level, trip in (("low", self.levels[0], self.low_trip), ("high", self.levels[-1], self.high_trip)):
            try:
                band, fref = edge_lock_point({band: self.curves[band][self.levels.index(level)]
                                              for band in self.bands}, RATIO, FREF_RANGE, FREF)
            except measure.MeasureError as error:
                raise SimulationError(f"{name} edge: {error}") from error
            points.append((name, band, fref, level,
                           f"band {band} and fref {fref / 1e6:.3f} MHz put the lock point at {level:.3f} V, "
                           f"{EDGE_INSET * 1e3:.0f} mV inside the {trip:.3f} V trip"))
        return points


def feedback_load(node, tag):
    """fb's load in the pll: the pfd input, the fb2 divider and the wire."""
    return [f"xpfd_{tag} vdd 0 0 {node} up_{tag} upb_{tag} dn_{tag} dnb_{tag} pfd",
            f"xfb2_{tag} vdd 0 {node} fb2_{tag} div_tspc", f"cw_fb_{tag} {node} 0 5f", f"cfb2_{tag} fb2_{tag} 0 2f"]


def reference_load(node, tag):
    """ref's load in the pll: the pfd input, the ref2 divider and the wire."""
    return [f"xpfd_{tag} vdd 0 {node} 0 up_{tag} upb_{tag} dn_{tag} dnb_{tag} pfd",
            f"xref2_{tag} vdd 0 {node} ref2_{tag} div_tspc", f"cw_ref_{tag} {node} 0 10f", f"cref2_{tag} ref2_{tag} 0 2f"]


def settling_deck(corner, block, name, band, fref, vctrl, plate_side, cycles):
    """pfd, cp, lf and vmon transistors around the fitted oscillator and divider."""
    vdd = corner.vdd
    period = 1 / fref
    coefficients = tuning_fit(block.levels, block.curves[band], vctrl)
    oscillator = f"{coefficients[-1]:.10e}"
    for value in coefficients[-2::-1]:
        oscillator = f"({value:.10e} + (v(vctrl) - {vctrl:.6f})*{oscillator})"
    delay = block.delay_s - block.buffer_s

    # first fb edge at the pfd LEAD after the first reference edge there
    first_reference = REFERENCE_START + SOURCE_EDGE / 2
    first_feedback = first_reference + block.reference_s + LEAD - block.buffer_s
    start_phase = -fref * first_feedback + delay * coefficients[0] / RATIO
    gate = first_feedback - 0.5 * period
    phase = (f"2*pi*({fref:.9e}*time + v(theta) - {delay:.6e}*{oscillator}/{RATIO} "
             f"+ ({start_phase % 1.0:.9f}))")

    trims = blocks.code_sources("tr", TRIM_CODE, 4, vdd)
    lines = [f".options trtol={SETTLE_TRTOL}", f"vpll vdd 0 {vdd:g}", f"vbench vbench 0 {vdd:g}",
             f"vsource ref_source 0 pulse(0 {vdd:g} {REFERENCE_START:.6e} {SOURCE_EDGE:.4e} {SOURCE_EDGE:.4e} "
             f"{period / 2 - SOURCE_EDGE:.6e} {period:.6e})",
             "rsource ref_source ref_pad 50",
             "xref_buffer ref_pad 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2",
             f"vcp_en cp_en 0 {vdd:g}", "vhold hold 0 0"] + trims + [
             "xpfd vdd 0 ref fb up upb dn dnb pfd",
             "xref2 vdd 0 ref ref2 div_tspc", "cw_ref ref 0 10f", "cref2 ref2 0 2f",
             "xcp vdd 0 cp_en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp",
             "xlf vctrl 0 lf",
             "xvmon vdd 0 vctrl vlow vhigh vmon", "cvlow vlow 0 2f", "cvhigh vhigh 0 2f"]
    if "vnear" in blocks.vctrl_parts(corner):
        lines += ["xvnear vdd 0 vctrl vnear_low vnear_high vnear", "cvnear_low vnear_low 0 2f",
                  "cvnear_high vnear_high 0 2f"]
    lines += [
             "* fitted oscillator and divider",
             f"xvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={plate_side:.3f} l={plate_side:.3f}",
             f"btheta 0 theta i={PHASE_SCALE:g}*({oscillator}/{RATIO} - {fref:.9e})",
             f"ctheta theta 0 {PHASE_SCALE:g}",
             f"bfeedback fb_source 0 v={vdd / 2:g}*(1 + tanh({EDGE_SHARPNESS}*sin({phase})))*u(time-{gate:.6e})",
             "rfeedback fb_source fb_pad 50",
             "xfb_buffer fb_pad 0 0 vbench vbench fb sky130_fd_sc_hd__buf_2",
             "xfb2 vdd 0 fb fb2 div_tspc", "cw_fb fb 0 5f", "cfb2 fb2 0 2f"]

    nodes = {"vctrl": vctrl, "xlf.mid": vctrl, "theta": 0.0,
             "xpfd.ref_set": vdd, "xpfd.ref_setb": 0, "xpfd.fb_set": vdd, "xpfd.fb_setb": 0,
             "xpfd.up_n": vdd, "xpfd.dn_n": vdd}
    nodes.update(tspc_presets("xref2", vdd, 1))
    lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in nodes.items()))
    stop = REFERENCE_START + (cycles + 0.5) * period
    saves = ["v(ref)", "v(fb)", "v(vctrl)", "v(xlf.mid)", "v(up)", "v(dn)"]
    control = (f"tran {SETTLE_STEP:.4e} {stop:.6e} 0 {SETTLE_MAX_STEP:.4e}\n"
               f"wrdata settling_{name}.dat " + " ".join(saves))
    return "\n".join(lines), control, stop


def varactor_plate(corner, band, vctrl):
    """The oscillator's share of the vctrl load (F) and the side (um) of a mim plate that stands for it."""
    parts = blocks.vctrl_parts(corner)
    full = blocks.vctrl_capacitance(corner, band, vctrl, parts=parts)
    own = blocks.vctrl_capacitance(corner, band, vctrl, parts=[part for part in parts if part != "vco"])
    if full - own <= 0:
        raise SimulationError(f"oscillator load on vctrl is {full - own:g} F")
    return full - own, blocks.mim_plate(corner, full - own)


def settle(corner, block, name, band, fref, vctrl, varactor, side):
    """The settling run at one lock point, lengthened until the phase error stops drifting."""
    cycles = SETTLE_CYCLES[name]
    while True:
        body, control, stop = settling_deck(corner, block, name, band, fref, vctrl, side, cycles)
        run(corner, f"settling_{name}", deck(corner, f"loop settling run, {name} lock point", body, control))
        table = loop_full.read_run(corner.dir / f"settling_{name}.dat")
        time = table["time"]
        level = corner.vdd / 2
        ref_edges = measure.crossings(time, table["v(ref)"], level, "rise")
        fb_edges = measure.crossings(time, table["v(fb)"], level, "rise")
        used, errors = settled_errors(ref_edges, fb_edges, stop, 1 / fref, CYCLES)
        all_errors = measure.phase_error(ref_edges, fb_edges)
        moved = drift(all_errors[ref_edges <= stop - 0.5 / fref], CYCLES)
        if moved < DRIFT_BOUND or cycles >= 2 * SETTLE_CYCLES[name]:
            break
        cycles *= 2

    last = (time >= used[0] - 1 / fref) & (time <= used[-1])
    return {"name": name, "band": band, "fref": fref, "vctrl_preset": vctrl, "cycles": cycles,
            "varactor_f": varactor, "table": table, "ref_edges": ref_edges, "fb_edges": fb_edges,
            "all_errors": all_errors, "errors": errors, "drift": moved, "settled": moved < DRIFT_BOUND,
            "vctrl": float(np.mean(table["v(vctrl)"][last])), "mid": float(np.mean(table["v(xlf.mid)"][last])),
            "window": last}


def model_agreement(corner, block, result):
    """agreement_pct against the loop model, or None when the model is not in the tree."""
    try:
        from model.loop import step_response
        from model.params import LoopParams
    except ImportError:
        return None
    vdd = corner.vdd
    table, window = result["table"], result["window"]
    try:
        overlap = pulse_overlap(table["time"][window], table["v(up)"][window], table["v(dn)"][window], vdd / 2)
    except measure.MeasureError as error:
        print(f"# no agreement_pct: the pump overlap for the model is not measured ({error})", flush=True)
        return None
    up, down = blocks.pump_current(corner, list(range(16)), result["vctrl_preset"])
    currents = (up + down) / 2
    hold = blocks.hold_resistance(corner)
    load = blocks.vctrl_capacitance(corner, result["band"], result["vctrl_preset"])
    params = LoopParams(corner=corner.name, source="loop bench block runs", vdd=vdd, vctrl_v=block.levels,
                        band_hz={band: list(block.curves[band]) for band in block.bands},
                        icp_a=list(currents), mismatch=float((down[TRIM_CODE] - up[TRIM_CODE]) / currents[TRIM_CODE]),
                        r_ohm=block.r_ohm, c1_f=block.c1_f, c2_f=block.c2_f + load,
                        vlow_v=block.low_trip, vhigh_v=block.high_trip, delay_s=block.delay_s,
                        overlap_s=overlap, hold_tau_s=hold * (block.c1_f + block.c2_f + load))
    simulated = result["all_errors"]
    modelled = step_response(params, result["fref"], result["band"], TRIM_CODE, result["vctrl_preset"],
                             simulated[0], simulated.size)
    return agreement_pct(simulated, modelled, simulated[0])


class Transistor(loop_full.Bench):
    """The whole pll with a 0 V ammeter between the pump and vctrl, in a bench copy of the pll."""

    cell = "pll_probe"
    parents = ["vco", "divider"]

    def __init__(self, corner):
        super().__init__(corner)
        text = (ROOT / "spice" / "pll.sp").read_text()
        text, count = re.subn(r"^(xcp\s.*\s)vctrl(\s+cp\s*)$", r"\1vctrl_pump\2\nvpump vctrl_pump vctrl 0", text,
                              flags=re.M)
        text, names = re.subn(r"\bpll\b(?=\s+vdd|\s*$)", "pll_probe", text, flags=re.M)
        if count != 1 or names < 2:
            raise SimulationError("cannot place the pump ammeter in a copy of spice/pll.sp")
        self.probe = (corner.dir / "pll_probe.sp").resolve()
        self.probe.write_text(text)

    def simulate(self, name, title, body, control):
        return super().simulate(name, title, [f".include {self.probe}"] + body, control)

    def presets(self, tag, vctrl, mid=None):
        lines = super().presets(tag, vctrl)
        return lines + [f".ic v(x{tag}.xlf.mid)={vctrl if mid is None else mid:.4f}"]

    def feedback_edges(self, band, vctrl, mid):
        """Pump off, reference held back: feedback edges and the delay of the reference path."""
        late = PRE_RUN + 2 * PERIOD
        body = self.supplies(late) + self.instance("pll", band, cp_en=False) + self.presets("pll", vctrl, mid)
        stop = PRE_RUN + PERIOD + STEP
        saves = ["v(xpll.fb)", "v(xpll.vctrl)"]
        body.append(".save " + " ".join(saves))
        table = self.simulate("pre_run", "loop bench pre-run, pump off",
                              body, f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}\nwrdata pre_run.dat " + " ".join(saves))
        fb_edges = measure.crossings(table["time"], table["v(xpll.fb)"], self.vdd / 2, "rise")
        return fb_edges, float(table["v(xpll.vctrl)"][-1])

    def ten_cycles(self, name, band, vctrl, mid, schedule):
        """Pump on, the reference edges at the given source times, ten cycles after the pre-run."""
        edge = SOURCE_EDGE
        vdd = self.vdd
        points = [(0.0, 0.0)]
        for time in schedule:
            points += [(time - edge / 2, 0.0), (time + edge / 2, vdd),
                       (time + PERIOD / 2 - edge / 2, vdd), (time + PERIOD / 2 + edge / 2, 0.0)]
        source = "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"
        body = [f"vpll vdd 0 {vdd}", f"vbench vbench 0 {vdd}", f"vsource ref_source 0 {source}",
                "rsource ref_source ref_pad 50", "xref_buffer ref_pad 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2"]
        body += self.instance("pll", band, cp_en=True) + self.presets("pll", vctrl, mid)
        saves = ["v(ref)", "v(xpll.fb)", "v(xpll.outp)", "v(xpll.outn)", "i(vpll)", "i(v.xpll.vpump)"]
        stop = schedule[-1] + 0.5 * PERIOD
        body.append(".save " + " ".join(saves))
        control = f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}\nwrdata {name}.dat " + " ".join(saves)
        return self.simulate(name, f"loop bench ten cycles, {name}", body, control)


def ten_cycles(corner, name, centre, schedule):
    return Transistor(corner).ten_cycles(name, centre["band"], centre["vctrl"], centre["mid"], schedule)


def centre_chain(corner, block, settling, settling_only):
    """The centre settling run, then the pre-run and the leading and lagging runs side by side."""
    centre = settling()
    if settling_only:
        return centre, None
    # a failed transistor run is raised once the settling figures are printed
    try:
        runs = reference_schedules(corner, block, centre, Transistor(corner))
        tables = dict(zip(runs, side_by_side(
            [partial(ten_cycles, in_folder(corner, name), name, centre, run["schedule"])
             for name, run in runs.items()], len(runs))))
    except (SimulationError, measure.MeasureError) as error:
        return centre, error
    return centre, (runs, tables)


def reference_schedules(corner, block, settled, bench):
    """Pre-run, then the reference source edges of the leading and the lagging run."""
    band, vctrl, mid = settled["band"], settled["vctrl"], settled["mid"]
    offset = float(np.mean(settled["errors"]))
    path = block.reference_s
    fb_edges, vctrl_end = bench.feedback_edges(band, vctrl, mid)
    pre = fb_edges[fb_edges < PRE_RUN]
    if pre.size < PRE_CYCLES:
        raise SimulationError(f"pre-run gave {pre.size} feedback edges, {PRE_CYCLES} needed")
    start = fb_edges[fb_edges >= PRE_RUN]
    if start.size < 1:
        raise SimulationError("no feedback edge after the pre-run")

    # the whole pll runs a little off the fitted oscillator at the same vctrl, so the reference takes the
    # pre-run's feedback period to start in lock rather than in a frequency error
    period = float(np.mean(np.diff(fb_edges[1:])))
    if abs(period * settled["fref"] - 1) > 0.01:
        raise SimulationError(f"pre-run feedback period {period * 1e9:.4f} ns is over 1% from the reference's")

    # the reference follows the free-running feedback edges at the lock offset through the pre-run, so the
    # pump stays near rest, and then runs at that period from the preset error
    runs = {}
    for name, error in (("leading", PRESET_ERROR), ("lagging", -PRESET_ERROR)):
        follow = [edge - offset - path for edge in pre]
        first = start[0] - offset - error - path
        runs[name] = {"schedule": follow + [first + index * period for index in range(RUN_CYCLES + 1)],
                      "preset_s": error, "period_s": period, "pre_run_vctrl": vctrl_end, "offset_s": offset}
    return runs


def ten_cycle_figures(corner, name, table, run):
    """Errors, count error, pump charge and power over the ten cycles of one run."""
    level = corner.vdd / 2
    time = table["time"]
    ref_edges = measure.crossings(time, table["v(ref)"], level, "rise")
    feedback = measure.crossings(time, table["v(xpll.fb)"], level, "rise")
    oscillator = measure.crossings(time, table["v(xpll.outp)"] - table["v(xpll.outn)"], 0.0, "rise")
    window = ref_edges[ref_edges >= run["schedule"][-RUN_CYCLES - 1] - PERIOD / 4]
    if window.size < RUN_CYCLES + 1:
        raise SimulationError(f"{name}: {window.size} reference edges in the ten cycles")
    window = window[:RUN_CYCLES + 1]
    errors = measure.phase_error(window, feedback)
    inside = feedback[(feedback >= window[0] - PERIOD / 2) & (feedback <= window[-1] + PERIOD / 2)]
    return dict(run, first_error_s=float(errors[0]), errors_s=errors,
                count_error=count_error(oscillator, inside, RATIO),
                charge_c=net_charge(time, table["i(v.xpll.vpump)"], window[0], window[-1]),
                power_w=average_power(time, table["i(vpll)"], corner.vdd, window[0], window[-1]))


def main(settling_only=False):
    corner = Corner()
    block = Blocks(corner)
    points = block.lock_points()
    plates = {name: varactor_plate(corner, band, vctrl) for name, band, _, vctrl, _ in points}
    cpu_blocks = loop_full.cpu_seconds()
    print(f"blocks: vmon trips {block.low_trip:.4f} and {block.high_trip:.4f} V, filter {block.r_ohm:.0f} ohm "
          f"{block.c1_f * 1e12:.2f} pF {block.c2_f * 1e12:.3f} pF, divider delay {block.delay_s * 1e12:.1f} ps, "
          f"bands {block.bands[0]} to {block.bands[-1]} at {', '.join(f'{v:.3f}' for v in block.levels)} V",
          flush=True)

    # the centre point goes on to the transistor runs as soon as it has settled, beside the edge points
    jobs = []
    for name, band, fref, vctrl, _ in points:
        job = partial(settle, in_folder(corner, f"settling_{name}"), block, name, band, fref, vctrl, *plates[name])
        jobs.append(partial(centre_chain, corner, block, job, settling_only) if name == "centre" else job)
    outcomes = side_by_side(jobs, WORKERS)
    settled = {point[0]: outcome for point, outcome in zip(points, outcomes)}
    centre, transistor = settled["centre"]
    settled["centre"] = centre

    failed = []
    for name, band, fref, vctrl, how in points:
        result = settled[name]
        print(f"run: settling, {name} lock point, pfd cp lf vmon transistors, oscillator and divider fitted "
              f"at {corner.name}; {how}", flush=True)
        suffix = "" if name == "centre" else f"_{name}"
        print(f"# {name}: {result['cycles']} cycles, drift {result['drift'] * 1e12:.2f} ps between the means of "
              f"the last two 32-cycle spans (bound {DRIFT_BOUND * 1e12:.0f} ps), largest |error| over the last 32 "
              f"{np.max(np.abs(result['errors'])) * 1e12:.1f} ps, vctrl {result['vctrl']:.4f} V, varactor load "
              f"{result['varactor_f'] * 1e15:.0f} fF", flush=True)
        if not result["settled"]:
            print(f"# {name}: not settled within {result['cycles']} cycles, so no phase_error{suffix}_ps",
                  flush=True)
            failed.append(name)
        else:
            figure(f"phase_error{suffix}_ps", np.max(np.abs(result["errors"])) * 1e12)
            figure(f"offset{suffix}_ps", np.mean(result["errors"]) * 1e12)
        if name == "centre":
            loop_full.write_plot_data(corner.dir, result["table"]["time"], result["table"]["v(vctrl)"],
                                      result["ref_edges"], result["all_errors"])
            figure("initial_error_ps", result["all_errors"][0] * 1e12)
            figure("band", band)
            figure("vctrl_lock_v", result["vctrl"])
            figure("kvco_mhz_per_v", lock_vctrl(block.levels, block.curves[band], TARGET)[1] / 1e6)
            agreement = model_agreement(corner, block, result)
            if agreement is not None:
                figure("agreement_pct", agreement)

    summary = {"corner": corner.name, "band": centre["band"], "trim": TRIM_CODE, "vctrl_lock_v": centre["vctrl"],
               "cycles": centre["cycles"],
               "run": "loop bench settling run (pfd, cp, lf, vmon transistors, oscillator and divider fitted)"}
    (corner.dir / "loop_run.json").write_text(json.dumps(summary, indent=1) + "\n")
    figure("cpu_blocks_s", cpu_blocks)
    if settling_only:
        figure("cpu_s", loop_full.cpu_seconds())
        if failed:
            raise SimulationError("settling runs not settled: " + " ".join(failed))
        return

    if isinstance(transistor, Exception):
        raise transistor
    runs, tables = transistor
    start_state = "settling run" if centre["settled"] else "unsettled settling run's last 32 cycles"
    print(f"run: transistor, whole pll, ten reference cycles started in lock from the {start_state}, "
          f"reference {PRESET_ERROR * 1e12:.0f} ps leading and lagging the lock offset", flush=True)
    results = {name: ten_cycle_figures(corner, name, table, runs[name]) for name, table in tables.items()}
    _, gain = lock_vctrl(block.levels, block.curves[centre["band"]], TARGET)
    for name, result in results.items():
        print(f"# {name}: reference period {result['period_s'] * 1e9:.4f} ns, first error "
              f"{result['first_error_s'] * 1e12:.1f} ps against a lock offset of {result['offset_s'] * 1e12:.1f} ps, "
              f"pump charge {result['charge_c'] * 1e15:.1f} fC, errors "
              + " ".join(f"{value * 1e12:.1f}" for value in result["errors_s"]), flush=True)
    figure("count_error", max(result["count_error"] for result in results.values()))
    # both runs share the start state, so what they have in common (a residual frequency offset or a lock offset
    # off the settling run's) is taken out, and each run's error and charge are judged against the pair's mean
    error_mean = np.mean([result["first_error_s"] for result in results.values()])
    charge_mean = np.mean([result["charge_c"] for result in results.values()])
    for name, result in results.items():
        print(f"# {name}: error {(result['first_error_s'] - error_mean) * 1e12:+.1f} ps and pump charge "
              f"{(result['charge_c'] - charge_mean) * 1e15:+.1f} fC against the mean of both runs", flush=True)
    figure("correction_sign", int(all(opposes(result["first_error_s"] - error_mean, result["charge_c"] - charge_mean,
                                              gain) for result in results.values())))
    figure("power_mw", np.mean([result["power_w"] for result in results.values()]) * 1e3)
    figure("cpu_s", loop_full.cpu_seconds())
    if failed:
        raise SimulationError("settling runs not settled: " + " ".join(failed))


if __name__ == "__main__":
    try:
        main(settling_only=sys.argv[1:] == ["settling"])
    except (SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
