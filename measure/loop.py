"""Loop measurements: phase error over the last reference cycles, average power, lock point."""

import numpy as np
from scipy.optimize import least_squares

from measure import MeasureError, crossings, frequency, paired, phase_error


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
    return abs(net_charge(time, current, start, stop)) / (stop - start) * vdd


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


def settled_frequency(time, value, start, stop, share):
    """Frequency over [start, stop] from rising zero crossings; its two halves must agree within share."""
    middle = 0.5 * (start + stop)
    whole = frequency(time, value, 0.0, start=start, stop=stop, least_cycles=8)
    first = frequency(time, value, 0.0, start=start, stop=middle, least_cycles=4)
    second = frequency(time, value, 0.0, start=middle, stop=stop, least_cycles=4)
    if abs(second - first) > share * whole:
        raise MeasureError(f"frequency still moving: {first / 1e9:.5f} then {second / 1e9:.5f} GHz")
    return whole


def step_delay(time, source, output, level):
    """Mean delay from each rising crossing of source to the next rising crossing of output."""
    starts = crossings(time, source, level, "rise")
    ends = crossings(time, output, level, "rise")
    delays = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            delays.append(later[0] - start)
    if not delays:
        raise MeasureError("no output edge follows a source edge")
    delays = np.array(delays)
    if np.ptp(delays) > 0.1 * np.mean(delays) + 1e-12:
        raise MeasureError(f"delays disagree: {delays}")
    return float(np.mean(delays))


def divider_delay_from_runs(first, second, frequency_first, frequency_second, skip=2):
    """Divider delay from two runs that differ only in input frequency.

    Each run is (input crossings of both directions, output rising edges), from the same preset state.  An
    output edge is clocked by the same input half cycle n in both runs, so n is the one whose delays in the
    two runs agree best.
    """
    delays = []
    counts = []
    for (inputs, outputs), hertz in ((first, frequency_first), (second, frequency_second)):
        inputs = np.asarray(inputs, dtype=float)
        outputs = np.asarray(outputs, dtype=float)
        if inputs.size < 4 or outputs.size < skip + 2 or not (hertz > 0):
            raise MeasureError("too few input crossings or output edges")
        counts.append(outputs.size)
    usable = min(counts)
    half_first = 0.5 / frequency_first
    half_second = 0.5 / frequency_second
    separation = abs(half_second - half_first)
    for index in range(skip, usable):
        edge_first = first[1][index]
        edge_second = second[1][index]

        # candidate half cycles before the edge in both runs, by their own crossing times
        candidates = []
        for number in range(int(edge_first / half_first) + 1):
            at_first = _crossing(first[0], number, half_first)
            at_second = _crossing(second[0], number, half_second)
            if at_first is None or at_second is None:
                continue
            delay_first, delay_second = edge_first - at_first, edge_second - at_second
            if delay_first > 0 and delay_second > 0:
                candidates.append((abs(delay_first - delay_second), number, delay_first))
        if not candidates:
            raise MeasureError(f"no input crossing precedes output edge {index}")
        candidates.sort()
        if len(candidates) > 1 and candidates[1][0] - candidates[0][0] < 0.5 * separation:
            raise MeasureError(f"output edge {index} cannot be tied to one input half cycle")
        delays.append((candidates[0][1], candidates[0][2]))

    numbers = np.array([number for number, _ in delays])
    values = np.array([value for _, value in delays])
    steps = np.diff(numbers)
    if steps.size and not np.all(steps == steps[0]):
        raise MeasureError(f"half cycles between output edges vary: {steps}")
    if np.ptp(values) > 5e-12:
        raise MeasureError(f"divider delay varies by {np.ptp(values) * 1e12:.1f} ps")
    return float(np.mean(values))


def _crossing(crossing_times, number, half):
    """The crossing nearest number half periods, when one lies within a quarter period of it."""
    target = number * half
    index = np.argmin(np.abs(crossing_times - target))
    if abs(crossing_times[index] - target) > 0.5 * half:
        return None
    return crossing_times[index]


def capacitance_fit(hertz, susceptance, spread=0.05):
    """Capacitance from port susceptance at a few frequencies; it must be the same at each within spread."""
    hertz, susceptance = paired(hertz, susceptance, 2, "frequencies and susceptances")
    if np.any(hertz <= 0):
        raise MeasureError("frequencies must be positive")
    values = susceptance / (2 * np.pi * hertz)
    mean = float(np.mean(values))
    if mean <= 0 or np.ptp(values) > spread * mean:
        raise MeasureError(f"port is not a capacitance: {values}")
    return mean


def filter_fit(hertz, conductance, susceptance, tolerance=0.02):
    """r, c1 and c2 of a series r-c1 branch beside c2, fitted to a port admittance over frequency."""
    hertz, conductance = paired(hertz, conductance, 6, "frequencies and conductances")
    _, susceptance = paired(hertz, susceptance, 6, "frequencies and susceptances")
    if np.any(hertz <= 0):
        raise MeasureError("frequencies must be positive")
    omega = 2 * np.pi * hertz
    measured = conductance + 1j * susceptance

    # start from the low-frequency total and the high-frequency conductance and susceptance
    total = susceptance[0] / omega[0]
    resistance = 1 / conductance[-1] if conductance[-1] > 0 else 0.0
    plate = susceptance[-1] / omega[-1]
    if not (total > 0 and resistance > 0 and 0 < plate < total):
        raise MeasureError("admittance does not look like r-c1 beside c2")

    def model(parameters):
        r, c1, c2 = np.exp(parameters)
        return 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))

    def residual(parameters):
        error = (model(parameters) - measured) / np.abs(measured)
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, np.log([resistance, total - plate, plate]), x_scale=1.0)
    worst_error = np.max(np.abs(model(result.x) - measured) / np.abs(measured))
    if not result.success or worst_error > tolerance:
        raise MeasureError(f"filter fit misses by {worst_error * 100:.1f} %")
    r, c1, c2 = np.exp(result.x)
    return float(r), float(c1), float(c2)


def tuning_fit(levels, frequencies, centre):
    """Coefficients, lowest power first, of the polynomial in (vctrl - centre) through every tuning point."""
    levels, frequencies = paired(levels, frequencies, 2, "tuning levels and frequencies")
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("tuning levels repeat")
    coefficients = np.polyfit(levels - centre, frequencies, levels.size - 1)[::-1]

    # the fit must keep the curve's direction over the whole span, not only at the points
    grid = np.linspace(levels[0], levels[-1], 101) - centre
    slope = np.polyval(np.polyder(coefficients[::-1]), grid)
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise MeasureError("fitted tuning curve is not monotonic between its points")
    return coefficients


def edge_lock_point(frequencies, ratio, fref_range, fref_nominal):
    """Band and reference frequency that lock at a given vctrl, from each band's frequency there.

    The band whose reference lies inside fref_range and nearest fref_nominal is chosen.
    """
    low, high = fref_range
    choices = []
    for band, value in frequencies.items():
        value = float(value)
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"band {band} has no frequency")
        fref = value / ratio
        if low <= fref <= high:
            choices.append((abs(fref - fref_nominal), band, fref))
    if not choices:
        raise MeasureError(f"no band locks there with a reference from {low / 1e6:.1f} to {high / 1e6:.1f} MHz")
    _, band, fref = min(choices)
    return band, fref


def drift(errors, cycles=32):
    """Difference of the mean error over the last cycles and over the cycles before them."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * cycles:
        raise MeasureError(f"{errors.size} errors, {2 * cycles} needed for the drift")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an error is not finite")
    return float(abs(np.mean(errors[-cycles:]) - np.mean(errors[-2 * cycles:-cycles])))


def pulse_overlap(time, up, down, level):
    """Mean time a period that up and down are both above level, over the periods that hold both."""
    time, up = paired(time, up, 3, "time and up")
    _, down = paired(time, down, 3, "time and down")
    both = (up > level) & (down > level)
    starts = crossings(time, both.astype(float), 0.5, "rise")
    ends = crossings(time, both.astype(float), 0.5, "fall")
    if starts.size == 0 or ends.size == 0:
        raise MeasureError("up and down never overlap")
    ends = ends[ends > starts[0]]
    count = min(starts.size, ends.size)
    if count == 0:
        raise MeasureError("no whole overlap")
    return float(np.mean(ends[:count] - starts[:count]))


def agreement_pct(simulated, modelled, step):
    """Largest difference of two phase-step responses, in percent of the initial step."""
    simulated, modelled = paired(simulated, modelled, 2, "simulated and modelled errors")
    if not (np.isfinite(step) and step != 0):
        raise MeasureError("the step must be finite and not zero")
    return float(100 * np.max(np.abs(simulated - modelled)) / abs(step))


def count_error(oscillator_edges, feedback_edges, ratio):
    """Largest difference from ratio of the oscillator edges between successive feedback edges."""
    oscillator_edges = np.asarray(oscillator_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size < 2:
        raise MeasureError("fewer than two feedback edges")
    if not (np.all(np.isfinite(oscillator_edges)) and np.all(np.isfinite(feedback_edges))):
        raise MeasureError("an edge is not finite")
    if np.any(np.diff(feedback_edges) <= 0) or np.any(np.diff(oscillator_edges) <= 0):
        raise MeasureError("edges are not increasing")
    if oscillator_edges.size == 0 or oscillator_edges[0] > feedback_edges[0] \
            or oscillator_edges[-1] < feedback_edges[-1]:
        raise MeasureError("oscillator edges do not cover the feedback edges")
    counts = np.diff(np.searchsorted(oscillator_edges, feedback_edges))
    return int(np.max(np.abs(counts - ratio)))


def net_charge(time, current, start, stop):
    """Charge (C) of a current over [start, stop], trapezoidal on the simulator's own steps."""
    time, current = paired(time, current, 3, "time and current")
    if not (start < stop) or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} is not inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def cycle_charges(time, current, edges, period):
    """Charge (C) of current in each cycle about a reference edge, so that every pump pulse falls whole in one.

    A cycle runs from the midpoint after the previous edge to the midpoint before the next one, and the outer
    cycles reach half a period before the first edge and after the last.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("reference edges must be one increasing list")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("period must be finite and positive")
    bounds = np.concatenate(([edges[0] - period / 2], 0.5 * (edges[1:] + edges[:-1]), [edges[-1] + period / 2]))
    return np.array([net_charge(time, current, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])])


def lock_offset(errors, charges):
    """Error (s) at which the pump's charge in a cycle is zero, and the charge a second of error (C/s) there.

    A straight line is fitted through each cycle's error and charge. It must rise, and its zero must lie
    within the span of the errors widened by that span on either side, because a line through errors that
    hardly move is no guide to where the charge turns over.
    """
    errors, charges = paired(errors, charges, 3, "errors and charges")
    span = float(np.ptp(errors))
    if span == 0:
        raise MeasureError("the errors do not move, so the charge has no slope")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise MeasureError(f"the pump's charge falls with the error ({slope:.3g} C/s)")
    offset = -intercept / slope
    if not errors.min() - span <= offset <= errors.max() + span:
        raise MeasureError(f"no charge at {offset * 1e12:.1f} ps, far outside the errors "
                           f"{errors.min() * 1e12:.1f} to {errors.max() * 1e12:.1f} ps")
    return float(offset), float(slope)


def period_at(edges, time, value, level, gain, ratio):
    """Mean period (s) of successive edges moved to the control voltage level, and the mean of value over them.

    gain is the oscillator's tuning slope (Hz/V) and ratio the divide from the oscillator to the edges.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("two or more increasing edges are needed")
    if not (np.isfinite(level) and np.isfinite(gain) and ratio > 0):
        raise MeasureError("level, gain and ratio must be finite, the ratio positive")
    mean = net_charge(time, value, edges[0], edges[-1]) / (edges[-1] - edges[0])
    frequency = ratio * (edges.size - 1) / (edges[-1] - edges[0]) + gain * (level - mean)
    if not frequency > 0:
        raise MeasureError(f"the oscillator would stop at {level:.4f} V")
    return float(ratio / frequency), float(mean)


def opposes(error, charge, gain):
    """True when charge into vctrl moves the oscillator so as to shrink error (fb minus ref)."""
    for name, value in (("error", error), ("charge", charge), ("gain", gain)):
        if not np.isfinite(value) or value == 0:
            raise MeasureError(f"{name} must be finite and not zero")
    return bool(error * charge * gain > 0)


def lock_vctrl(levels, frequencies, target):
    """vctrl inside the tuning points at which the fitted curve reaches target, and the gain there (Hz/V)."""
    coefficients = tuning_fit(levels, frequencies, 0.0)[::-1]
    shifted = coefficients.copy()
    shifted[-1] -= target
    roots = np.roots(shifted)
    roots = roots[np.abs(roots.imag) < 1e-9].real
    low, high = float(np.min(levels)), float(np.max(levels))
    roots = roots[(roots >= low) & (roots <= high)]
    if roots.size != 1:
        raise MeasureError(f"target reached {roots.size} times between {low:.3f} and {high:.3f} V")
    return float(roots[0]), float(np.polyval(np.polyder(coefficients), roots[0]))


def fast_ripple(time, value, ref_edges, period, after, before, points=64):
    """Largest peak-to-peak of value's part at the harmonics of period, between pump pulses.

    Each window runs from after past a reference edge to before the next one. The part that moves at the
    reference rate (a pump pulse decaying through the filter) is taken out by a running mean over exactly one
    period, which holds the slow part and cancels every harmonic of 1/period.
    """
    time, value = paired(time, value, 3, "time and value")
    ref_edges = np.asarray(ref_edges, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if ref_edges.ndim != 1 or ref_edges.size < 2 or not np.all(np.isfinite(ref_edges)) \
            or np.any(np.diff(ref_edges) <= 0):
        raise MeasureError("two or more increasing reference edges are needed")
    if not (np.isfinite(period) and period > 0 and after >= 0 and before >= 0):
        raise MeasureError("period must be positive and the margins not negative")

    step = period / points
    weights = np.full(points + 1, 1.0 / points)
    weights[[0, -1]] *= 0.5
    ripples = []
    for start, stop in zip(ref_edges[:-1] + after, ref_edges[1:] - before):
        if stop - start < 3 * period:
            raise MeasureError(f"window from {start:.4e} s is shorter than three periods")
        if start - period < time[0] or stop + period > time[-1]:
            raise MeasureError(f"window from {start:.4e} to {stop:.4e} s is not inside the run")
        grid = np.arange(start - period / 2, stop + period / 2 + step / 2, step)
        samples = np.interp(grid, time, value)
        slow = np.convolve(samples, weights, mode="valid")
        fast = samples[points // 2:points // 2 + slow.size] - slow
        ripples.append(float(np.ptp(fast)))
    return max(ripples)


def pulse_charge(time, ref, fb, current, level, period, before=1e-9):
    """pfd error (fb minus ref, s) at the second reference edge and the charge (C) of current over the period
    around it.

    The period starts before ahead of the earlier of the two edges, so it holds the whole pulse and what
    follows it. The first period is left out because it settles the pump.
    """
    time, ref = paired(time, ref, 3, "time and ref")
    _, fb = paired(time, fb, 3, "time and fb")
    _, current = paired(time, current, 3, "time and current")
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise MeasureError(f"{ref_edges.size} reference and {fb_edges.size} feedback edges, two of each needed")
    reference = ref_edges[1]
    feedback = fb_edges[np.argmin(np.abs(fb_edges - reference))]
    if abs(feedback - reference) > period / 2:
        raise MeasureError("no feedback edge within half a period of the second reference edge")
    start = min(reference, feedback) - before
    if start + period > time[-1]:
        raise MeasureError("the run ends inside the measured period")
    return float(feedback - reference), net_charge(time, current, start, start + period)


def charge_curve(errors, charges):
    """Errors and charges sorted by error; the charge must grow with the error."""
    errors, charges = paired(errors, charges, 3, "errors and charges")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("two errors are equal")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError("the pump charge does not grow with the error")
    if not (charges[0] < 0 < charges[-1]):
        raise MeasureError("the errors do not straddle the lock offset")
    return errors, charges


def lock_gain(errors, charges):
    """Lock offset (s), where the net charge of a pump curve crosses zero, and the curve's slope there (A)."""
    errors, charges = charge_curve(errors, charges)
    index = int(np.searchsorted(charges, 0.0))
    if charges[index] == 0.0:
        return float(errors[index]), float(np.diff(charges)[min(index, charges.size - 2)]
                                           / np.diff(errors)[min(index, charges.size - 2)])
    slope = (charges[index] - charges[index - 1]) / (errors[index] - errors[index - 1])
    return float(errors[index - 1] - charges[index - 1] / slope), float(slope)
