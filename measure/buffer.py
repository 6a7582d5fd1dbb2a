"""Duty cycle of a buffered clock held against the clock that drives it."""

import numpy as np

from measure import MeasureError, crossings

# A wrong count whose pulses all lie within PLAUSIBLE_POINTS of 50 has no pulse to show for it and raises,
# so that a miscounting output never prints a passing duty cycle.
PLAUSIBLE_POINTS = 10.0
PERIOD_SPREAD = 0.25


def reference_window(edges, least_cycles):
    """Rising edges of the driving clock as one increasing array of at least least_cycles whole cycles."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least_cycles + 1:
        raise MeasureError(f"the reference needs {least_cycles + 1} rising edges, it has {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("a reference edge is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("reference edges do not increase")
    return edges


def pulse_shares(time, value, level, start, stop, period):
    """High share, in percent of period, of every pulse of value inside [start, stop].

    A high pulse counts as its length over the period and a low pulse as one minus its length over the
    period, so both equal the duty cycle of a clock of that period. Every share is clipped to 0 to 100.
    A pulse cut by a window end is kept only when the part inside is a whole period or longer, because
    a shorter part says nothing of its length. Returns the shares and the crossings framed by start and stop.
    """
    edges = crossings(time, value, level, "both")
    edges = edges[(edges > start) & (edges < stop)]
    bounds = np.concatenate([[start], edges, [stop]])
    middle = (bounds[:-1] + bounds[1:]) / 2
    high = np.interp(middle, time, value) >= level
    length = np.diff(bounds) / period
    shares = 100.0 * np.clip(np.where(high, length, 1.0 - length), 0.0, 1.0)
    keep = np.ones(shares.size, dtype=bool)
    keep[[0, -1]] = length[[0, -1]] >= 1.0
    return shares[keep], bounds


def follower_duty(time, value, level, reference, least_cycles=16):
    """Duty cycle in percent of an output that must toggle once in each cycle of the reference edges.

    Over the window from the first to the last reference edge, an output that counts the reference's
    cycles gives its mean duty over its whole cycles. One that never crosses level gives 0 or 100. One
    whose rising edges miscount the reference's cycles, or whose periods stray from the reference's,
    gives the share of its worst pulse, which lies at least PLAUSIBLE_POINTS from 50. Returns the duty
    and whether the cycles were counted right.
    """
    reference = reference_window(reference, least_cycles)
    start, stop = reference[0], reference[-1]
    cycles = reference.size - 1
    period = (stop - start) / cycles
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or time[0] > start or time[-1] < stop:
        raise MeasureError("the waveform does not cover the reference window")

    shares, bounds = pulse_shares(time, value, level, start, stop, period)
    if bounds.size == 2:
        return float(shares[0]), False

    rises = crossings(time, value, level, "rise")
    rises = rises[(rises > start) & (rises < stop)]
    counted = rises.size >= 2 and rises.size - 1 == round((rises[-1] - rises[0]) / period)
    counted = counted and bool(np.all(np.abs(np.diff(rises) / period - 1) <= PERIOD_SPREAD))
    counted = counted and bounds[1] - start < period and stop - bounds[-2] < period
    if counted:
        falls = crossings(time, value, level, "fall")
        falls = falls[(falls > rises[0]) & (falls < rises[-1])]
        if falls.size != rises.size - 1:
            raise MeasureError("rising and falling edges do not alternate")
        return float(100.0 * np.sum(falls - rises[:-1]) / (rises[-1] - rises[0])), True

    worst = shares[np.argmax(np.abs(shares - 50.0))]
    if abs(worst - 50.0) < PLAUSIBLE_POINTS:
        raise MeasureError(f"{rises.size} rising edges over {cycles} reference cycles, and no pulse out of place")
    return float(worst), False
