"""Measurements on sampled waveforms: edges, frequency, duty cycle, phase error, ripple spur."""

import numpy as np


class MeasureError(ValueError):
    pass


def paired(first, second, least, what):
    """Two equal 1-D float arrays of at least least finite points, or MeasureError naming what they are."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < least:
        raise MeasureError(f"{what} must be equal 1-D arrays of {least} points or more")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError(f"{what} hold a value that is not finite")
    return first, second


def _check(time, value):
    time, value = paired(time, value, 3, "time and value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated; edge is rise, fall or both."""
    time, value = _check(time, value)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def trip_point(sweep, output, level, edge):
    """Sweep value at which output crosses level; exactly one crossing of that edge is accepted."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    points = crossings(sweep, output, level, edge)
    other = crossings(sweep, output, level, "fall" if edge == "rise" else "rise")
    if points.size != 1 or other.size != 0:
        raise MeasureError(f"{points.size} {edge} and {other.size} opposite crossings, one {edge} expected")
    return float(points[0])


def frequency(time, value, level, start=None, stop=None, least_cycles=4):
    """Mean frequency from the rising crossings inside [start, stop], in Hz."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < least_cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges, {least_cycles + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, start=None, least_cycles=4):
    """High time over period, in percent, averaged over whole cycles from the first rising edge."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
        falls = falls[falls >= start]
    if rises.size < least_cycles + 1:
        raise MeasureError(f"only {rises.size} rising edges, {least_cycles + 1} needed")
    first, last = rises[0], rises[-1]
    falls = falls[(falls > first) & (falls < last)]
    if falls.size != rises.size - 1:
        raise MeasureError("rising and falling edges do not alternate")
    high = np.sum(falls - rises[:-1])
    return 100.0 * high / (last - first)


def phase_error(ref_edges, fb_edges):
    """Feedback edge time minus the nearest reference edge, for each reference edge (positive: fb lags)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 1 or fb_edges.size < 1:
        raise MeasureError("no edges to compare")
    for name, edges in (("reference", ref_edges), ("feedback", fb_edges)):
        if not np.all(np.isfinite(edges)):
            raise MeasureError(f"{name} edges hold a value that is not finite")
        if edges.ndim > 1 or np.any(np.diff(np.atleast_1d(edges)) <= 0):
            raise MeasureError(f"{name} edges are not one increasing list")
    index = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(index - 1, 0, fb_edges.size - 1)]
    after = fb_edges[np.clip(index, 0, fb_edges.size - 1)]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    return nearest - ref_edges


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("nothing to pick a worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value to pick the worst from is not finite")
    return values[np.argmax(np.abs(values))]
