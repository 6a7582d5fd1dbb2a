"""Loop bench in two runs: the settling run with a fitted oscillator and divider, then ten reference cycles
of the whole transistor pll started in lock, first with no preset error and then with the reference leading and
lagging. With the argument states, the ten cycles run from two divider start states after the centre settling
run alone."""

import itertools
import json
import re
import sys
import threading
from concurrent.futures import Future
from functools import partial

import numpy as np

from bench import blocks, loop_full
from bench.spice import ROOT, Corner, SimulationError, cpu_seconds, deck, figure, in_folder, run, side_by_side
import measure
from measure.loop import (agreement_pct, average_power, count_error, cycle_charges, drift, edge_lock_point,
                          fast_ripple, lock_offset, lock_vctrl, opposes, period_at, settled_errors, tuning_fit)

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

# settling run: first length, then doubled up to twice, until the drift bound is met. The centre point
# drifts by less than 2 ps at 160 cycles at tt, ss and ff, while the low point at tt drifts by 11 ps there
# and by 0.5 ps at 224, and the centre's run is the one the transistor runs wait for. With the extracted
# tank the high point at ff, where the loop is slowest, still rings by 2.7 ps at 448 cycles and settles
# to 0.1 ps at 896
SETTLE_CYCLES = {"centre": 160, "low": 224, "high": 224}
SETTLE_DOUBLINGS = 2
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
# a level of the tuning fit settles for 16 ns before its frequency is read. Read after 10 ns it still sits
# up to 3.3e-4 (ss) from the value at 16 ns, and after 14 ns within 5e-5
FIT_LEVEL_NS = 16.0

# ngspice runs at once at one corner, each in its own folder, because signoff runs the three corners side by
# side. A run starts as soon as what it needs is there, those on the way to the ten-cycle runs first
WORKERS = 3
FIRST, EDGES, CURVE, SPARE = range(4)

# transistor runs: the control run with no preset error finds the whole pll's own lock offset, and the leading
# and lagging runs are preset this far either side of it
PRESET_ERROR = 50e-12
PRESETS = {"leading": PRESET_ERROR, "lagging": -PRESET_ERROR}
# the preset runs start beside the control run, about the lock offset that the pre-run aims at, and run again
# about the control run's own offset only where the control run's first error lies further than this from it.
# Waiting for the control run put 5 to 7.5 minutes of wall time on the bench's critical path at tt
PRESET_TOLERANCE = 2e-12
# divider latch states (div_cml slave high, div_tspc states from the first stage to fb2's): the first is the
# whole-loop bench's, whose fb first rises after eight clk2g edges, and the second flips div_cml and fb2's
# stage and lets fb rise after two, about 3 ns earlier in the period
DIVIDER_STATES = {"first": (loop_full.CML_HIGH, loop_full.TSPC_STATES), "second": (False, (0, 1, 1, 1, 0))}
# vctrl ripple between pump pulses: from 1 ns after a reference edge at the pfd to 0.2 ns before the next
RIPPLE_AFTER = 1e-9
RIPPLE_BEFORE = 0.2e-9

PRE_CYCLES = 4
RUN_CYCLES = 10
# four feedback edges before the transistor runs start, the first at about 4 ns
PRE_RUN = 30e-9
STEP = 1 / (50 * TARGET)


def tspc_presets(instance, vdd, state):
    """A div_tspc at rest with its clock low."""
    return {f"{instance}.x": vdd * (not state), f"{instance}.y": vdd, f"{instance}.state": vdd * state}


class Jobs:
    """Jobs that wait for the results they need and then for one of a fixed number of slots.

    A free slot goes to the ready job of lowest rank, and jobs of one rank take it in the order they were
    started. A job's result is set before its slot is freed, so a job that waits for it competes for that
    slot. Each job holds its slot while its decks run, so the slots bound the ngspice runs at once.
    """

    def __init__(self, slots):
        self.free = slots
        self.pending = []
        self.order = itertools.count()
        self.lock = threading.RLock()

    def start(self, rank, function, *needs):
        """Future of function(*results of needs), called in a slot of the given rank."""
        future = Future()
        with self.lock:
            self.pending.append((rank, next(self.order), future, function, needs))
        for need in needs:
            need.add_done_callback(lambda _: self.dispatch())
        self.dispatch()
        return future

    def dispatch(self):
        with self.lock:
            while self.pending:
                ready = [job for job in self.pending if all(need.done() for need in job[4])]
                failed = [job for job in ready if any(need.exception() for need in job[4])]
                if not failed and (not ready or self.free == 0):
                    return
                job = min(failed or ready, key=lambda job: job[:2])
                self.pending.remove(job)
                if failed:
                    job[2].set_exception(next(need.exception() for need in job[4] if need.exception()))
                    continue
                self.free -= 1
                threading.Thread(target=self.run, args=job[2:]).start()

    def run(self, future, function, needs):
        try:
            future.set_result(function(*[need.result() for need in needs]))
        except BaseException as error:
            future.set_exception(error)
        with self.lock:
            self.free += 1
        self.dispatch()

    def close(self):
        """Jobs not yet started fail; runs under way finish."""
        with self.lock:
            stopped, self.pending = self.pending, []
        for job in stopped:
            job[2].set_exception(SimulationError("the bench stopped before this run"))


class Blocks:
    """Block measurements at the corner that both runs and the model share."""

    def __init__(self, corner, jobs):
        self.corner = corner
        vdd = corner.vdd

        # band search at mid window beside the short block runs, then curves of the nearest bands across the
        # window in two runs side by side, with the lane drivers behind outbuf as their input pins. The fits
        # need the vmon trips alone, so these run apart from the rest
        middle = vdd / 2
        search = jobs.start(FIRST, partial(blocks.tuning, in_folder(corner, "search"), SEARCH_BANDS, [middle],
                                           start_ns=TUNING_START_NS, lanes=False))
        trips = jobs.start(FIRST, partial(blocks.vmon_trips, in_folder(corner, "vmon")))
        short = jobs.start(EDGES, partial(self.short_runs, in_folder(corner, "blocks")))
        self.hold = jobs.start(SPARE, partial(blocks.hold_resistance, in_folder(corner, "hold")))
        probe = search.result()
        self.low_trip, self.high_trip = trips.result()
        inverse = np.polyfit(SEARCH_BANDS, [1 / probe[band][0] ** 2 for band in SEARCH_BANDS], 2)
        estimate = 1 / np.sqrt(np.polyval(inverse, np.arange(BANDS)))
        centre = int(np.argmin(np.abs(estimate - TARGET)))
        self.bands = list(range(max(0, centre - FIT_BELOW), min(BANDS, centre + FIT_ABOVE + 1)))
        low, high = self.low_trip + EDGE_INSET, self.high_trip - EDGE_INSET
        self.levels = [low, low + INNER_STEP, high - INNER_STEP, high]
        if not low + INNER_STEP < high - INNER_STEP:
            raise SimulationError(f"vmon window {self.low_trip:.3f} to {self.high_trip:.3f} V is too narrow")
        split = (len(self.bands) + 1) // 2
        fits = [jobs.start(FIRST, partial(blocks.tuning, in_folder(corner, f"fit_{index}"), bands, self.levels,
                                          start_ns=TUNING_START_NS, lanes=False, level_ns=FIT_LEVEL_NS))
                for index, bands in enumerate((self.bands[:split], self.bands[split:])) if bands]
        self.curves = {}
        for fit in fits:
            self.curves.update(fit.result())
        (self.r_ohm, self.c1_f, self.c2_f), self.delay_s, self.buffer_s, self.reference_s = short.result()

    @staticmethod
    def short_runs(corner):
        return (blocks.filter_values(corner), blocks.divider_delay(corner, TARGET),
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
    low, high = min(block.levels), max(block.levels)
    clamped = f"min(max(v(vctrl), {low:.6f}), {high:.6f})"
    oscillator = f"{coefficients[-1]:.10e}"
    for value in coefficients[-2::-1]:
        oscillator = f"({value:.10e} + ({clamped} - {vctrl:.6f})*{oscillator})"

    # outside the fitted levels the cubic can turn over where a tank only flattens, so it goes on along
    # its end slopes there
    slope = np.polyder(coefficients[::-1])
    slope_low, slope_high = np.polyval(slope, low - vctrl), np.polyval(slope, high - vctrl)
    oscillator = (f"({oscillator} + {slope_low:.10e}*min(v(vctrl) - {low:.6f}, 0)"
                  f" + {slope_high:.10e}*max(v(vctrl) - {high:.6f}, 0))")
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
    """The oscillator's share of the vctrl load (F), the side (um) of a mim plate that stands for it and the
    whole load on vctrl besides the filter (F)."""
    parts = blocks.vctrl_parts(corner)
    full = blocks.vctrl_capacitance(corner, band, vctrl, parts=parts)
    own = blocks.vctrl_capacitance(corner, band, vctrl, parts=[part for part in parts if part != "vco"])
    if full - own <= 0:
        raise SimulationError(f"oscillator load on vctrl is {full - own:g} F")
    return full - own, blocks.mim_plate(corner, full - own), full


def settle(corner, block, name, band, fref, vctrl, plate):
    """The settling run at one lock point, lengthened until the phase error stops drifting."""
    varactor, side, _ = plate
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
        if moved < DRIFT_BOUND or cycles >= SETTLE_CYCLES[name] << SETTLE_DOUBLINGS:
            break
        cycles *= 2

    last = (time >= used[0] - 1 / fref) & (time <= used[-1])
    return {"name": name, "band": band, "fref": fref, "vctrl_preset": vctrl, "cycles": cycles,
            "varactor_f": varactor, "table": table, "ref_edges": ref_edges, "fb_edges": fb_edges,
            "all_errors": all_errors, "errors": errors, "drift": moved, "settled": moved < DRIFT_BOUND,
            "vctrl": float(np.mean(table["v(vctrl)"][last])), "mid": float(np.mean(table["v(xlf.mid)"][last])),
            "window": last}


def model_agreement(corner, block, result, curve, pump, hold, load):
    """agreement_pct against the loop model, or None when the model is not in the tree or the pump curve failed.

    pump holds the static up and down currents of every trim code at the lock point, hold the hold path's
    resistance and load the capacitance on vctrl besides the filter there.
    """
    try:
        from model.pump import stand_in_params, stand_in_response
    except ImportError:
        return None
    if isinstance(curve, Exception):
        print(f"# no agreement_pct: the pump curve for the model is not measured ({curve})", flush=True)
        return None
    errors, charges, overlap = curve
    up, down = pump
    vctrl = result["vctrl_preset"]
    params = stand_in_params(corner.name, corner.vdd, block.levels, {band: block.curves[band] for band in block.bands},
                             up, down, TRIM_CODE, (block.r_ohm, block.c1_f, block.c2_f),
                             (block.low_trip, block.high_trip), block.delay_s,
                             hold * (block.c1_f + block.c2_f + load), load, overlap, vctrl, (errors, charges),
                             run="pump_curve/pump_curve")
    static = (up[TRIM_CODE] + down[TRIM_CODE]) / 2
    print(f"# pump curve at {vctrl:.4f} V: no net charge at {params.gain_offset_s[0][0] * 1e12:.1f} ps, "
          f"{params.gain(TRIM_CODE, vctrl) * 1e6:.0f} uA of charge a second of error there against "
          f"{static * 1e6:.0f} uA static, {charges[-1] * 1e15:.1f} fC at {errors[-1] * 1e12:.0f} ps, "
          f"overlap {overlap * 1e12:.0f} ps", flush=True)
    simulated = result["all_errors"]
    modelled = stand_in_response(params, result["fref"], result["band"], TRIM_CODE, vctrl, simulated[0],
                                 simulated.size, (errors, charges))
    return agreement_pct(simulated, modelled, simulated[0])


class Transistor(loop_full.Bench):
    """The whole pll with a 0 V ammeter between the pump and vctrl, in a bench copy of the pll."""

    cell = "pll_probe"
    parents = ["vco", "divider"]

    def __init__(self, corner, divider=None):
        super().__init__(corner)
        self.divider = DIVIDER_STATES["first"] if divider is None else divider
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

        # the divider's latches take the chosen state in place of the one the whole-loop bench presets
        default = divider_nodes(self.vdd, *DIVIDER_STATES["first"])
        chosen = divider_nodes(self.vdd, *self.divider)
        names = {node: f"{tag}_{node}" if node in ("fb2", "ref2") else f"x{tag}.{node}" for node in default}
        text = lines[0]
        for node, value in default.items():
            old = f"v({names[node]})={value:.4f}"
            if text.count(old) != 1:
                raise SimulationError(f"the whole-loop presets no longer hold {old}")
            text = text.replace(old, f"v({names[node]})={chosen[node]:.4f}")
        return [text] + lines[1:] + [f".ic v(x{tag}.xlf.mid)={vctrl if mid is None else mid:.4f}"]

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
        return fb_edges, table["time"], table["v(xpll.vctrl)"]

    def ten_cycles(self, name, band, vctrl, mid, schedule):
        """Pump on, the reference edges at the given source times, ten cycles after the pre-run."""
        edge = SOURCE_EDGE
        vdd = self.vdd
        points = [(0.0, 0.0)]
        for time in schedule:
            points += [(time - edge / 2, 0.0), (time + edge / 2, vdd),
                       (time + PERIOD / 2 - edge / 2, vdd), (time + PERIOD / 2 + edge / 2, 0.0)]
        # A behavioural source with the same corners: a pwl voltage source sets a breakpoint at each corner,
        # and the whole pll stopped on "timestep too small" right at one of them in one run or another.
        # Without breakpoints trap steps through the same edges. One tt deck ran both ways (the pwl source
        # with rshunt=1e12 passed there): its feedback edges agreed within 0.2 ps.
        source = "pwl(time, " + ", ".join(f"{time:.6e}, {value:.4f}" for time, value in points) + ")"
        body = [f"vpll vdd 0 {vdd}", f"vbench vbench 0 {vdd}", f"bsource ref_source 0 v={source}",
                "rsource ref_source ref_pad 50", "xref_buffer ref_pad 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2"]
        body += self.instance("pll", band, cp_en=True) + self.presets("pll", vctrl, mid)
        saves = ["v(ref)", "v(xpll.fb)", "v(xpll.outp)", "v(xpll.outn)", "v(xpll.vctrl)", "i(vpll)",
                 "i(v.xpll.vpump)"]
        stop = schedule[-1] + 0.5 * PERIOD
        body.append(".save " + " ".join(saves))
        control = f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}\nwrdata {name}.dat " + " ".join(saves)
        return self.simulate(name, f"loop bench ten cycles, {name}", body, control)


def divider_nodes(vdd, cml_high, states):
    """Preset voltages of the feedback divider's latches, by the rule of the whole-loop bench."""
    high, low = vdd, vdd - loop_full.CML_SWING
    level = (high, low) if cml_high else (low, high)
    nodes = {"xdivider.xcml.mp": level[0], "xdivider.cmlp": level[0],
             "xdivider.xcml.mn": level[1], "xdivider.cmln": level[1],
             "xdivider.xconv.gp": (0.72 if cml_high else 0.52) * vdd,
             "xdivider.xconv.gn": (0.52 if cml_high else 0.72) * vdd,
             "xdivider.clk2g": 0 if cml_high else vdd}
    clock = not cml_high
    outputs = ["xdivider.clk1g", "xdivider.clk500m", "xdivider.clk250m", "fb", "fb2"]
    for index, (state, output) in enumerate(zip(states, outputs), start=1):
        x, y = (False, not state) if clock else (not state, True)
        nodes.update({f"xdivider.xdiv{index}.{node}": vdd if level else 0.0
                      for node, level in (("x", x), ("y", y), ("state", state))})
        nodes[output] = 0 if state else vdd
        clock = not state
    return nodes


def ten_cycles(corner, name, centre, schedule, divider=None):
    return Transistor(corner, divider).ten_cycles(name, centre["band"], centre["vctrl"], centre["mid"], schedule)


def pre_run(corner, block, centre, divider=None, folder="pre_run"):
    return reference_schedules(corner, block, centre, Transistor(in_folder(corner, folder), divider))


def ten_cycle_run(corner, name, centre, run, divider=None, folder=None):
    table = ten_cycles(in_folder(corner, folder or name), name, centre, run["schedule"], divider)
    return ten_cycle_figures(corner, name, table, run)


def control_run(corner, centre, base, divider=None, folder="control"):
    """Ten cycles from the shared start with the reference at the settling run's lock offset, and the whole
    pll's own lock offset, where the pump's charge in a cycle fitted against that cycle's error is zero."""
    result = ten_cycle_run(corner, "control", centre, dict(base, schedule=base["follow"] + base["cycles"],
                                                           preset_s=0.0), divider, folder)
    offset, slope = lock_offset(result["errors_s"][:RUN_CYCLES], result["cycle_charges_c"])
    return dict(result, lock_offset_s=offset, charge_slope=slope)


def preset_run(corner, name, centre, base, control, divider=None, folder=None):
    """Ten cycles from the shared start with the first error preset about the control run's lock offset.

    Up to the first of the ten cycles the run is the control run, so the first feedback edge is the control
    run's, and the reference moves by the first error's distance from the one wanted.
    """
    shift = control["first_error_s"] - (control["lock_offset_s"] + PRESETS[name])
    run = dict(base, schedule=base["follow"] + [edge + shift for edge in base["cycles"]], preset_s=PRESETS[name])
    return ten_cycle_run(corner, name, centre, run, divider, folder)


def aimed_control(base):
    """The control run as the pre-run aims it, first error at the settling run's lock offset, for the preset
    runs that start beside it."""
    return {"first_error_s": base["offset_s"], "lock_offset_s": base["offset_s"]}


def reference_schedules(corner, block, settled, bench):
    """Pre-run, then the reference source edges that every ten-cycle run shares up to its first cycle, and
    those of the control run's ten cycles."""
    band, vctrl, mid = settled["band"], settled["vctrl"], settled["mid"]
    offset = float(np.mean(settled["errors"]))
    path = block.reference_s
    fb_edges, time, vctrl_run = bench.feedback_edges(band, vctrl, mid)
    pre = fb_edges[fb_edges < PRE_RUN]
    if pre.size < PRE_CYCLES:
        raise SimulationError(f"pre-run gave {pre.size} feedback edges, {PRE_CYCLES} needed")
    start = fb_edges[fb_edges >= PRE_RUN]
    if start.size < 1:
        raise SimulationError("no feedback edge after the pre-run")

    # the whole pll runs a little off the fitted oscillator at the same vctrl, so the reference takes the
    # pre-run's feedback period to start in lock rather than in a frequency error. Those periods pass while
    # vctrl still falls from the tank's start-up kick, 9.5 mV above the filter's preset at tt, which made the
    # reference 4 ps a period too fast, so the period is moved to the preset by the fitted tuning slope
    _, slope = lock_vctrl(block.levels, block.curves[band], TARGET)
    period, held = period_at(fb_edges[1:], time, vctrl_run, mid, slope, RATIO)
    if abs(period * settled["fref"] - 1) > 0.01:
        raise SimulationError(f"pre-run feedback period {period * 1e9:.4f} ns is over 1% from the reference's")

    # the reference follows the free-running feedback edges at the lock offset through the pre-run, so the
    # pump stays near rest, and then runs at that period
    first = start[0] - offset - path
    return {"follow": [edge - offset - path for edge in pre],
            "cycles": [first + index * period for index in range(RUN_CYCLES + 1)],
            "period_s": period, "pre_run_vctrl": held, "offset_s": offset, "first_feedback_s": float(fb_edges[0])}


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
    current = table["i(v.xpll.vpump)"]
    charges = cycle_charges(time, current, window[:-1], float(np.mean(np.diff(window))))
    inside = feedback[(feedback >= window[0] - PERIOD / 2) & (feedback <= window[-1] + PERIOD / 2)]
    cycles = oscillator[(oscillator >= window[0]) & (oscillator <= window[-1])]
    ripple = fast_ripple(time, table["v(xpll.vctrl)"], window, float(np.mean(np.diff(cycles))), RIPPLE_AFTER,
                         RIPPLE_BEFORE)
    return dict(run, first_error_s=float(errors[0]), errors_s=errors, ripple_v=ripple, cycle_charges_c=charges,
                count_error=count_error(oscillator, inside, RATIO),
                charge_c=float(np.sum(charges)),
                power_w=average_power(time, table["i(vpll)"], corner.vdd, window[0], window[-1]))


def correction(control, results, gain, label=""):
    """Print the control run and the preset runs, and whether each preset run's charge opposes its error."""
    offset = control["lock_offset_s"]
    print(f"# {label}control: reference period {control['period_s'] * 1e9:.4f} ns at the filter's preset, moved from "
          f"the pre-run's mean vctrl of {control['pre_run_vctrl']:.4f} V, lock offset {offset * 1e12:.1f} ps "
          f"where the charge in a cycle fitted against its error is zero ({control['charge_slope'] * 1e6:.0f} uA of "
          f"charge a second of error), settling run's {control['offset_s'] * 1e12:.1f} ps", flush=True)
    sign = True
    for name, result in [("control", control)] + list(results.items()):
        relative = result["first_error_s"] - offset
        print(f"# {label}{name}: first error {result['first_error_s'] * 1e12:+.1f} ps, {relative * 1e12:+.1f} ps "
              f"against the lock offset, net pump charge {result['charge_c'] * 1e15:+.1f} fC; errors "
              + " ".join(f"{value * 1e12:.1f}" for value in result["errors_s"]) + " ps; charge a cycle "
              + " ".join(f"{value * 1e15:.1f}" for value in result["cycle_charges_c"]) + " fC", flush=True)
        if name != "control":
            sign &= opposes(relative, result["charge_c"], gain)
    return sign


def main(settling_only=False):
    corner = Corner()
    jobs = Jobs(WORKERS)
    try:
        loop_bench(corner, jobs, settling_only)
    finally:
        jobs.close()


def loop_bench(corner, jobs, settling_only):
    block = Blocks(corner, jobs)
    points = block.lock_points()
    cpu_blocks = cpu_seconds()
    print(f"blocks: vmon trips {block.low_trip:.4f} and {block.high_trip:.4f} V, filter {block.r_ohm:.0f} ohm "
          f"{block.c1_f * 1e12:.2f} pF {block.c2_f * 1e12:.3f} pF, divider delay {block.delay_s * 1e12:.1f} ps, "
          f"bands {block.bands[0]} to {block.bands[-1]} at {', '.join(f'{v:.3f}' for v in block.levels)} V",
          flush=True)

    # the centre point goes on to the pre-run and the ten-cycle runs as soon as it has settled. The edge
    # points, the pump curve and the pump currents take the slots left
    plates, settled = {}, {}
    for name, band, fref, vctrl, _ in points:
        rank = FIRST if name == "centre" else EDGES
        folder = in_folder(corner, f"settling_{name}")
        plates[name] = jobs.start(rank, partial(varactor_plate, folder, band, vctrl))
        settled[name] = jobs.start(rank, partial(settle, folder, block, name, band, fref, vctrl), plates[name])
    _, _, _, vctrl, _ = points[0]
    pump = jobs.start(EDGES, partial(blocks.pump_current, in_folder(corner, "pump_dc"), list(range(16)), vctrl))
    curve = jobs.start(CURVE, partial(blocks.curve_or_error, in_folder(corner, "pump_curve"), vctrl), plates["centre"])
    if not settling_only:
        base = jobs.start(FIRST, partial(pre_run, corner, block), settled["centre"])
        control = jobs.start(FIRST, partial(control_run, corner), settled["centre"], base)
        preset = {name: jobs.start(FIRST, lambda centre, aimed, name=name: preset_run(
                      corner, name, centre, aimed, aimed_control(aimed)), settled["centre"], base)
                  for name in PRESETS}

    failed = []
    for name, band, fref, vctrl, how in points:
        result = settled[name].result()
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
            agreement = model_agreement(corner, block, result, curve.result(), pump.result(), block.hold.result(),
                                        plates["centre"].result()[2])
            if agreement is not None:
                figure("agreement_pct", agreement)

    centre = settled["centre"].result()
    summary = {"corner": corner.name, "band": centre["band"], "trim": TRIM_CODE, "vctrl_lock_v": centre["vctrl"],
               "cycles": centre["cycles"],
               "run": "loop bench settling run (pfd, cp, lf, vmon transistors, oscillator and divider fitted)"}
    (corner.dir / "loop_run.json").write_text(json.dumps(summary, indent=1) + "\n")
    figure("cpu_blocks_s", cpu_blocks)
    if settling_only:
        figure("cpu_s", cpu_seconds())
        if failed:
            raise SimulationError("settling runs not settled: " + " ".join(failed))
        return

    control = control.result()
    results = {name: run.result() for name, run in preset.items()}
    apart = control["first_error_s"] - control["lock_offset_s"]
    start_state = "settling run" if centre["settled"] else "unsettled settling run's last 32 cycles"
    print(f"run: transistor, whole pll, ten reference cycles started in lock from the {start_state}, the "
          f"control run at the settling run's lock offset, and beside it the reference {PRESET_ERROR * 1e12:.0f} ps "
          f"leading and lagging that offset, which lies {apart * 1e12:+.1f} ps from the control run's own "
          f"(run again about the control run's offset beyond {PRESET_TOLERANCE * 1e12:.0f} ps)", flush=True)
    if abs(apart) > PRESET_TOLERANCE:
        base = base.result()
        results = dict(zip(PRESETS, side_by_side(
            [partial(preset_run, corner, name, centre, base, control, folder=f"{name}_again") for name in PRESETS],
            2)))
    _, gain = lock_vctrl(block.levels, block.curves[centre["band"]], TARGET)
    sign = correction(control, results, gain)
    figure("count_error", max(result["count_error"] for result in results.values()))
    figure("correction_sign", int(sign))
    figure("power_mw", np.mean([result["power_w"] for result in results.values()]) * 1e3)
    print(f"# vctrl ripple at the harmonics of the oscillator between pump pulses, {RIPPLE_AFTER * 1e9:.1f} ns after "
          f"each reference edge to {RIPPLE_BEFORE * 1e9:.1f} ns before the next, less its mean over one oscillator "
          f"period; vmon and vnear sit on the same net", flush=True)
    figure("vctrl_ripple_mv", max(result["ripple_v"] for result in results.values()) * 1e3)
    figure("cpu_s", cpu_seconds())
    if failed:
        raise SimulationError("settling runs not settled: " + " ".join(failed))


def divider_states():
    """The transistor run from each divider start state, after the centre settling run alone."""
    corner = Corner()
    queue = Jobs(WORKERS)
    try:
        block = Blocks(corner, queue)
    finally:
        queue.close()
    name, band, fref, vctrl, how = block.lock_points()[0]
    plate = varactor_plate(corner, band, vctrl)
    centre = settle(in_folder(corner, "settling_centre"), block, name, band, fref, vctrl, plate)
    print(f"run: settling, centre lock point, pfd cp lf vmon transistors, oscillator and divider fitted at "
          f"{corner.name}; {how}; {centre['cycles']} cycles, lock offset {np.mean(centre['errors']) * 1e12:.1f} ps, "
          f"vctrl {centre['vctrl']:.4f} V", flush=True)

    # both pre-runs side by side, then both control runs, then the four preset runs
    states = list(DIVIDER_STATES)
    bases = dict(zip(states, side_by_side(
        [partial(pre_run, corner, block, centre, DIVIDER_STATES[state], f"pre_run_{state}") for state in states],
        WORKERS)))
    controls = dict(zip(states, side_by_side(
        [partial(control_run, corner, centre, bases[state], DIVIDER_STATES[state], f"control_{state}")
         for state in states], WORKERS)))
    jobs = [(state, name) for state in states for name in PRESETS]
    runs = side_by_side([partial(preset_run, corner, name, centre, bases[state], controls[state],
                                 DIVIDER_STATES[state], f"{name}_{state}") for state, name in jobs], WORKERS)
    results = dict(zip(jobs, runs))

    _, gain = lock_vctrl(block.levels, block.curves[band], TARGET)
    for state in states:
        cml_high, stages = DIVIDER_STATES[state]
        pair = {name: results[(state, name)] for name in PRESETS}
        print(f"run: transistor, whole pll, ten reference cycles from the {state} divider state (div_cml slave "
              f"{'high' if cml_high else 'low'}, div_tspc states {' '.join(map(str, stages))}), first feedback edge "
              f"of the pre-run at {bases[state]['first_feedback_s'] * 1e9:.3f} ns", flush=True)
        sign = correction(controls[state], pair, gain, f"{state} ")
        figure(f"count_error_{state}", max(result["count_error"] for result in pair.values()))
        figure(f"correction_sign_{state}", int(sign))
        figure(f"vctrl_ripple_{state}_mv", max(result["ripple_v"] for result in pair.values()) * 1e3)
    figure("state_difference_ps", max(np.max(np.abs(results[(states[0], name)]["errors_s"]
                                                     - results[(states[1], name)]["errors_s"]))
                                      for name in PRESETS) * 1e12)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["states"]:
            divider_states()
        else:
            main(settling_only=sys.argv[1:] == ["settling"])
    except (SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
