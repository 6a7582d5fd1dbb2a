"""Loop measurements: phase error over the last reference cycles, average power, lock point."""

import numpy as np

from bench.measure import MeasureError, paired, phase_error


def settled_errors(ref_edges, fb_edges, stop, period, cycles=32):
    """Phase errors (fb minus ref, seconds) at the last `cycles` reference edges that end half a period before stop."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if not (period > 0 and np.isfinite(stop)):
        raise MeasureError("period and stop must be finite and positive")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise MeasureError("edge times must be finite")

    # a reference edge too near the end could be paired with the previous feedback edge
    usable = ref_edges[ref_edges <= stop - 0.5 * period]
    if usable.size < cycles:
        raise MeasureError(f"only {usable.size} reference edges, {cycles} needed")
    if fb_edges.size < cycles:
        raise MeasureError(f"only {fb_edges.size} feedback edges, {cycles} needed")
    usable = usable[-cycles:]
    return usable, phase_error(usable, fb_edges)


def average_power(time, current, vdd, start, stop):
    """Mean of |current| x vdd between start and stop, trapezoidal on the simulator's own steps."""
    time, current = paired(time, current, 3, "time and current")
    if not (start < stop) or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} is not inside the run")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return abs(charge) / (stop - start) * vdd


def solve_lock(values, frequencies, target):
    """The control value at which a quadratic through three or more points gives the target frequency."""
    values, frequencies = paired(values, frequencies, 3, "tuning values and frequencies")
    order = np.argsort(values)
    values, frequencies = values[order], frequencies[order]
    slopes = np.diff(frequencies) / np.diff(values)
    if not (np.all(slopes > 0) or np.all(slopes < 0)):
        raise MeasureError("tuning curve is not monotonic")

    coefficients = np.polyfit(values, frequencies - target, 2)
    roots = np.roots(coefficients)
    roots = roots[np.abs(roots.imag) < 1e-12].real
    span = values[-1] - values[0]
    roots = roots[(roots >= values[0] - span) & (roots <= values[-1] + span)]
    if roots.size == 0:
        raise MeasureError("target is not reached near the tuning points")
    root = roots[np.argmin(np.abs(roots - np.mean(values)))]
    gain = np.polyval(np.polyder(coefficients), root)
    return root, gain
