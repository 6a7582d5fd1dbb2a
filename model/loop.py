"""Time-domain loop advanced one reference period at a time."""

import math

import numpy as np

from model.params import TRIM_CODES
from model.zdomain import LoopError, open_loop

BANDS = 16
BANDWIDTH_TARGET_HZ = 2.8e6
REFERENCES_HZ = (121.9e6, 125e6, 128.1e6)


class Loop:
    """The pfd, pump, filter, oscillator and divider of one corner.

    Every period starts with a reference rising edge and lasts exactly 1 / fref_hz.  band,
    trim, pump_on, hold, vco_on, fref_hz, offset_hz (added to the oscillator frequency of
    every band) and params may be changed between periods; vctrl and the phase carry over.
    vctrl is held between 0 and vdd.  Times are in seconds.  The pump's pulse current is its
    charge gain at the present trim and vctrl, split by the measured mismatch of up and down.
    """

    def __init__(self, params, fref_hz, band, trim, vctrl, phase_error_s=0.0):
        self.params = params
        self.fref_hz = float(fref_hz)
        self.band = band
        self.trim = trim
        self.pump_on = True
        self.hold = False
        self.vco_on = True
        self.offset_hz = 0.0
        self._v2 = float(vctrl)
        self._v1 = float(vctrl)
        self._time = 0.0
        self._theta = 0.0
        self._up = False
        self._down = False
        self._reset_at = None
        self._pending = []
        self._last_ref = None
        self._last_fb = None
        self._phase_error = float(phase_error_s)
        self._fb_edges = []
        self._table_key = None
        self._table = None

        # first divider crossing placed so that its edge lands at phase_error_s
        crossing = phase_error_s - params.delay_s
        if crossing < 0:
            self._time = crossing
            self._pending.append(crossing + params.delay_s)
            self._advance(0.0)
        else:
            cycles = params.frequency(band, vctrl) * crossing
            self._theta = (params.ratio - cycles) % params.ratio
        self._fb_edges = []

    @property
    def vctrl(self):
        return self._v2

    @property
    def vlow(self):
        return self._v2 < self.params.vlow_v

    @property
    def vhigh(self):
        return self._v2 > self.params.vhigh_v

    @property
    def time(self):
        return self._time

    @property
    def phase_error_s(self):
        return self._phase_error

    def period(self, reference=True):
        """Advance one reference period; the fb rising edges in it, from its start.

        With reference False the period has no reference edge, as when the reference stops.
        """
        if not (math.isfinite(self.fref_hz) and self.fref_hz > 0):
            raise LoopError("fref_hz must be positive")
        if not 0 <= int(self.trim) < TRIM_CODES:
            raise LoopError(f"trim {self.trim} is not a code")
        if not self.vco_on:
            self._pending = []
        start = self._time
        if reference:
            self._reference_edge(start)
        self._fb_edges = []
        self._advance(start + 1.0 / self.fref_hz)
        return [edge - start for edge in self._fb_edges]

    # pfd

    def _reference_edge(self, time):
        if self._reset_at is not None:
            return
        self._last_ref = time
        self._up = True
        if self._down:
            self._pair(time)

    def _feedback_edge(self, time):
        self._fb_edges.append(time)
        if self._reset_at is not None:
            return
        self._last_fb = time
        self._down = True
        if self._up:
            self._pair(time)

    def _pair(self, time):
        self._phase_error = self._last_fb - self._last_ref
        self._reset_at = time + self.params.overlap_s
        if self.params.overlap_s == 0:
            self._reset()

    def _reset(self):
        self._up = self._down = False
        self._reset_at = None

    # pump, filter and oscillator

    def _current(self):
        if not self.pump_on or self.hold:
            return 0.0
        mean = self.params.gain(self.trim, self._v2)
        current = 0.0
        if self._up and self._v2 < self.params.vdd:
            current += mean * (1 - self.params.mismatch / 2)
        if self._down and self._v2 > 0:
            current -= mean * (1 + self.params.mismatch / 2)
        return current

    def _filter(self, span, current):
        """vctrl and the c1 node after span (array or scalar) from the present state."""
        p = self.params
        if self.hold:
            target = p.vdd / 2
            decay = np.exp(-np.asarray(span) / p.hold_tau_s)
            return target + (self._v2 - target) * decay, target + (self._v1 - target) * decay
        total = p.c1_f + p.c2_f
        tau = p.r_ohm * p.c1_f * p.c2_f / total
        charge = p.c2_f * self._v2 + p.c1_f * self._v1 + current * np.asarray(span)
        final = current * p.r_ohm * p.c1_f / total
        difference = final + (self._v2 - self._v1 - final) * np.exp(-np.asarray(span) / tau)
        return (charge + p.c1_f * difference) / total, (charge - p.c2_f * difference) / total

    def _segment(self, end, current):
        """Phase crossings and the state at end, without committing them."""
        p = self.params
        length = end - self._time
        step = 0.125 / self.fref_hz / 8
        if p.delay_s > 0:
            step = min(step, p.delay_s)
        count = max(2, int(math.ceil(length / step)) + 1)
        span = np.linspace(0.0, length, count)
        vctrl, _ = self._filter(span, current)
        if not self.vco_on:
            return [], self._theta
        frequency = self._frequency(vctrl) + self.offset_hz
        theta = self._theta + np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1])
                                                               * np.diff(span))))
        crossings = []
        level = p.ratio
        while theta[-1] >= level:
            index = int(np.searchsorted(theta, level))
            fraction = (level - theta[index - 1]) / (theta[index] - theta[index - 1])
            crossings.append(self._time + span[index - 1] + fraction * (span[index] - span[index - 1]))
            level += p.ratio
        return crossings, theta[-1] - (level - p.ratio)

    def _pump_events(self):
        return []

    def _frequency(self, vctrl):
        # a dense straight-line table of the band's curve is far quicker than the spline
        key = (id(self.params), int(self.band))
        if self._table_key != key:
            p = self.params
            grid = np.arange(-0.5, p.vdd + 0.5, 1e-3)
            self._table = (grid, p.frequency(self.band, grid))
            self._table_key = key
        grid, values = self._table
        if np.min(vctrl) < grid[0] or np.max(vctrl) > grid[-1]:
            return self.params.frequency(self.band, vctrl)
        return np.interp(vctrl, grid, values)

    def _advance(self, until):
        while self._time < until:
            current = self._current()
            events = [until] + self._pending + self._pump_events()
            if self._reset_at is not None:
                events.append(self._reset_at)
            end = max(min(events), self._time)
            crossings, theta = self._segment(end, current)
            if crossings and crossings[0] + self.params.delay_s < end:
                end = crossings[0] + self.params.delay_s
                crossings, theta = self._segment(end, current)
            v2, v1 = self._filter(end - self._time, current)
            self._v2 = float(min(max(v2, 0.0), self.params.vdd))
            self._v1 = float(v1)
            self._theta = theta
            self._time = end
            self._pending += [crossing + self.params.delay_s for crossing in crossings]
            self._pending.sort()

            if self._reset_at is not None and self._reset_at <= end:
                self._reset()
            while self._pending and self._pending[0] <= end and self._pending[0] < until:
                self._feedback_edge(self._pending.pop(0))
            if end >= until:
                break


class ChargeCurveLoop(Loop):
    """The loop with the pump given by its net charge a period against the pfd's error.

    errors_s and charges_c are a measured curve of the pfd and pump at the lock point: the charge
    into vctrl in one period with fb lagging ref by each error.  It takes the place of icp_a and
    mismatch.  While one side conducts alone its current is the curve's slope at the time it has
    conducted so far, and while both conduct the charge is the curve's value at zero error.
    """

    def __init__(self, params, fref_hz, band, trim, vctrl, errors_s, charges_c, phase_error_s=0.0):
        errors = np.asarray(errors_s, dtype=float)
        charges = np.asarray(charges_c, dtype=float)
        if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
            raise LoopError("the pump curve needs two or more errors with a charge each")
        if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
            raise LoopError("the pump curve holds a value that is not finite")
        if np.any(np.diff(errors) <= 0):
            raise LoopError("the pump curve's errors must increase")
        slopes = np.diff(charges) / np.diff(errors)
        if np.any(slopes <= 0):
            raise LoopError("the pump curve's charge must grow with the error")
        if params.overlap_s <= 0:
            raise LoopError("the pump curve needs a pfd overlap")
        self._errors = errors
        self._slopes = slopes
        self._zero_charge = float(np.interp(0.0, errors, charges))
        self._alone = None
        super().__init__(params, fref_hz, band, trim, vctrl, phase_error_s=phase_error_s)

    def _slope(self, error):
        index = np.searchsorted(self._errors, error, side="right") - 1
        return float(self._slopes[min(max(index, 0), self._slopes.size - 1)])

    def _reference_edge(self, time):
        if self._reset_at is None and not (self._up or self._down):
            self._alone = time
        super()._reference_edge(time)

    def _feedback_edge(self, time):
        if self._reset_at is None and not (self._up or self._down):
            self._alone = time
        super()._feedback_edge(time)

    def _current(self):
        if not self.pump_on or self.hold or not (self._up or self._down):
            return 0.0
        if self._up and self._down:
            return self._zero_charge / self.params.overlap_s
        # the slope is taken just after the present time, so a segment that starts on a knee takes the next one
        elapsed = self._time - self._alone + 1e-18
        return self._slope(elapsed) if self._up else -self._slope(-elapsed)

    def _pump_events(self):
        if self._reset_at is not None or self._up == self._down:
            return []
        knees = self._errors[self._errors > 0] if self._up else -self._errors[self._errors < 0]
        return [self._alone + knee for knee in knees if self._alone + knee > self._time]


def step_response(params, fref_hz, band, trim, vctrl, error_s, cycles, pump_curve=None):
    """Phase error (fb minus ref, s) at each reference edge, from an initial error at edge 0.

    pump_curve, when given, is (errors_s, charges_c) of ChargeCurveLoop in place of the pump currents.
    """
    if pump_curve is None:
        loop = Loop(params, fref_hz, band, trim, vctrl, phase_error_s=error_s)
    else:
        loop = ChargeCurveLoop(params, fref_hz, band, trim, vctrl, *pump_curve, phase_error_s=error_s)
    period = 1.0 / fref_hz
    edges = [error_s]
    for index in range(cycles):
        start = loop.time
        edges += [start + edge for edge in loop.period()]
    edges = np.asarray(edges)
    references = np.arange(cycles) * period
    nearest = edges[np.argmin(np.abs(edges[None, :] - references[:, None]), axis=1)]
    return nearest - references


def lock_points(params, fref_hz, band):
    """vctrl at which band locks to fref_hz inside the vmon window, or None."""
    if int(band) not in params.band_hz:
        return None
    vctrl = params.lock_vctrl(band, params.ratio * fref_hz)
    if vctrl is None or not params.vlow_v <= vctrl <= params.vhigh_v:
        return None
    return vctrl


def trim_table(params, fref_hz):
    """Trim code for each of the 16 bands that centres the bandwidth on 2.8 MHz.

    fref_hz may be one reference or several.  Every lock case of lock_cases counts, and the
    geometric middle of the band's bandwidths is centred.  A band with no lock case takes the
    code of the nearest band that has one.
    """
    return common_table([params], fref_hz)


def lock_cases(params, references=REFERENCES_HZ):
    """(band, fref, vctrl) for every band at every reference it locks to inside the vmon window,
    and at both ends of its lock range where those fall inside the reference range."""
    references = [float(value) for value in np.atleast_1d(references)]
    low, high = min(references), max(references)
    cases = []
    for band in params.bands:
        for fref in references:
            vctrl = lock_points(params, fref, band)
            if vctrl is not None:
                cases.append((band, fref, vctrl))
        for vctrl in (params.vlow_v, params.vhigh_v):
            fref = params.frequency(band, vctrl) / params.ratio
            if low <= fref <= high:
                cases.append((band, fref, vctrl))
    return cases


def common_table(corners, fref_hz):
    """One trim table for the fits of several corners, centring each band over all their lock cases."""
    chosen = {}
    cases = [(params, case) for params in corners for case in lock_cases(params, fref_hz)]
    for band in range(BANDS):
        points = [(params, fref, vctrl) for params, (code, fref, vctrl) in cases if code == band]
        if not points:
            continue
        best = None
        for trim in range(TRIM_CODES):
            widths = [open_loop(params, fref, band, trim, vctrl)[0] for params, fref, vctrl in points]
            middle = math.sqrt(min(widths) * max(widths))
            score = abs(math.log(middle / BANDWIDTH_TARGET_HZ))
            if best is None or score < best[0] - 1e-9:
                best = (score, trim)
        chosen[band] = best[1]
    if not chosen:
        raise LoopError("no band locks inside the vmon window")
    known = sorted(chosen)
    return [chosen[min(known, key=lambda other: (abs(other - band), other))] for band in range(BANDS)]


def evaluate_cases(params, table, references=REFERENCES_HZ):
    """Every lock case of lock_cases with the trim that table applies to its band: a dict each of band, fref,
    vctrl, trim, kvco (Hz/V), gain (A), bandwidth (Hz) and margin (degrees)."""
    if len(table) != BANDS:
        raise LoopError(f"a trim table holds {BANDS} codes, not {len(table)}")
    cases = lock_cases(params, references)
    if not cases:
        raise LoopError("no band locks inside the vmon window at any reference")
    results = []
    for band, fref, vctrl in cases:
        trim = int(table[band])
        bandwidth, margin = open_loop(params, fref, band, trim, vctrl)
        results.append(dict(band=band, fref=fref, vctrl=vctrl, trim=trim, kvco=params.kvco(band, vctrl),
                            gain=params.gain(trim, vctrl), bandwidth=bandwidth, margin=margin))
    return results
