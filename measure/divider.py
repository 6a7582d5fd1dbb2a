"""Count, pass band and standby output of the feedback divider."""

import numpy as np

from measure import MeasureError, crossings, frequency


def count_ratios(time, fb, fb2, level, input_hz, start):
    """Input over fb frequency and fb over fb2 frequency, from the rising edges after start."""
    if not (np.isfinite(input_hz) and input_hz > 0):
        raise MeasureError(f"input frequency {input_hz} is not a positive number")
    fb_hz = frequency(time, fb, level, start=start)
    fb2_hz = frequency(time, fb2, level, start=start, least_cycles=3)
    return input_hz / fb_hz, fb_hz / fb2_hz


def divides(ratios, ratio=32, tolerance=1e-3):
    """True when fb divides the input by ratio and fb2 halves fb, each within tolerance."""
    fb_ratio, fb2_ratio = ratios
    return abs(fb_ratio / ratio - 1) < tolerance and abs(fb2_ratio / 2 - 1) < tolerance


def _side(tried, centre, bound):
    """Runs on one side of centre in order outwards, centre first, as (frequency, passed) pairs."""
    direction = np.sign(bound - centre)
    if direction == 0:
        raise MeasureError("bound must differ from centre")
    found = []
    for frequency, passed in tried.items():
        frequency = float(frequency)
        if not np.isfinite(frequency):
            raise MeasureError(f"frequency {frequency} is not finite")
        if not isinstance(passed, (bool, np.bool_)):
            raise MeasureError("results must be true or false")
        offset = (frequency - centre) * direction
        if offset < -1e-12 or (frequency - bound) * direction > 1e-12:
            continue
        found.append((offset, frequency, bool(passed)))
    return [(frequency, passed) for _, frequency, passed in sorted(found)]


def edge(tried, centre, bound):
    """Last passing frequency of the unbroken run from centre towards bound, and the first failure past it.

    The failure is None when the run reaches the bound. tried maps each frequency run so far to whether it
    divided, and must hold centre.
    """
    runs = _side(tried, centre, bound)
    if not runs or abs(runs[0][0] - centre) > 1e-12:
        raise MeasureError(f"centre {centre} is not among the frequencies tried")
    if not runs[0][1]:
        return None, runs[0][0]
    last = runs[0][0]
    for frequency, passed in runs[1:]:
        if not passed:
            return last, frequency
        last = frequency
    return last, None


def next_trial(tried, centre, bound, step, resolution):
    """Next frequency to run on one side of centre, or None once that side's edge is found.

    The sweep goes out from centre in equal steps until a run fails or the bound is reached, and then
    halves the gap between the last pass and the first failure until it is at most resolution.
    """
    if not (np.isfinite(step) and np.isfinite(resolution) and 0 < resolution <= step):
        raise MeasureError("step and resolution must be finite, with 0 < resolution <= step")
    if centre not in tried:
        return float(centre)
    last, failed = edge(tried, centre, bound)
    if last is None:
        return None
    if failed is None:
        if abs(last - bound) < 1e-12:
            return None
        direction = np.sign(bound - centre)
        following = last + direction * step
        return float(bound if (following - bound) * direction > 0 else following)
    if abs(failed - last) <= resolution + 1e-12:
        return None
    return float(0.5 * (last + failed))


def pass_band(tried, centre, low_bound, high_bound):
    """Edges of the unbroken run of passing frequencies around centre, each with its first failure.

    Returns (low, high, low_failed, high_failed). low_failed and high_failed are the first failing
    frequencies past each edge, or None where the run reaches its bound, so that edge is a bound and not
    a failure point. When centre itself fails, low is high_bound and high is low_bound, the bounds of an
    empty set, so that neither edge can meet a range.
    """
    if not isinstance(tried, dict) or not tried:
        raise MeasureError("no frequencies tried")
    if not (np.isfinite(low_bound) and np.isfinite(high_bound) and low_bound < centre < high_bound):
        raise MeasureError("centre must lie between finite bounds")
    outside = [frequency for frequency in tried if not low_bound - 1e-12 <= float(frequency) <= high_bound + 1e-12]
    if outside:
        raise MeasureError(f"frequencies outside the bounds: {outside}")
    low, low_failed = edge(tried, centre, low_bound)
    high, high_failed = edge(tried, centre, high_bound)
    if low is None:
        return float(high_bound), float(low_bound), low_failed, high_failed
    return low, high, low_failed, high_failed


def standby(time, ref2, fb, level, start):
    """ref2 frequency in Hz and the number of fb crossings after start, with the divider disabled."""
    ref2_hz = frequency(time, ref2, level, start=start)
    edges = crossings(time, fb, level, "both")
    return ref2_hz, int(np.count_nonzero(edges >= start))
