"""Measurements for the model bench: pfd timing, oscillator phase kicks, noise densities."""

import numpy as np

from measure import MeasureError, crossings, paired


def pfd_timing(time, reference, up, down, level, skip=1):
    """Delay from a reference edge to the up rising edge, and the down pulse width (s).

    The run must have the reference leading the feedback, so that down is the reset overlap.
    """
    time, reference = paired(time, reference, 3, "time and reference")
    _, up = paired(time, up, 3, "time and up")
    _, down = paired(time, down, 3, "time and down")
    starts = crossings(time, reference, level, "rise")[skip:]
    up_rises = crossings(time, up, level, "rise")
    down_rises = crossings(time, down, level, "rise")
    down_falls = crossings(time, down, level, "fall")
    period = float(np.median(np.diff(starts))) if starts.size > 1 else np.inf
    delays, widths = [], []
    for start in starts:
        rise = up_rises[up_rises > start]
        if rise.size == 0:
            break
        delays.append(rise[0] - start)
        begin = down_rises[down_rises > start]
        if begin.size == 0:
            break
        end = down_falls[down_falls > begin[0]]
        if end.size == 0:
            break
        if begin[0] > start + period:
            raise MeasureError(f"no down pulse follows the reference edge at {start * 1e9:.3f} ns")
        widths.append(end[0] - begin[0])
        # a pfd that came up on the other cycle holds down from the feedback edge to the next reference edge
        if end[0] > start + period:
            raise MeasureError(f"down is high for {widths[-1] * 1e12:.0f} ps, past the next reference edge, "
                               "so the feedback leads")
    if len(delays) < 2 or len(widths) < 2:
        raise MeasureError(f"only {len(delays)} up edges and {len(widths)} down pulses after the reference")
    delays, widths = np.array(delays), np.array(widths)
    for name, values in (("pfd delay", delays), ("overlap", widths)):
        if np.ptp(values) > 0.05 * np.mean(values) + 2e-12:
            raise MeasureError(f"{name} varies from cycle to cycle: {values}")
    return float(np.mean(delays)), float(np.mean(widths))


def kick_shifts(crossings, kicks, settle):
    """Lasting delay (s) of the rising crossings caused by each kick, and the kick's phase in the cycle.

    The crossings either side of a kick, from settle after the kick before up to the kick and from
    settle after it up to the next, are fitted with one period, a slow quadratic drift and a step
    at the kick.  The step is the kick's delay, positive when crossings come later.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.ndim != 1 or kicks.ndim != 1 or kicks.size < 3 or crossings.size < 8:
        raise MeasureError("crossings and at least three kicks are needed as 1-D arrays")
    for name, values in (("crossings", crossings), ("kicks", kicks)):
        if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise MeasureError(f"{name} must be finite and increasing")
    if not settle > 0:
        raise MeasureError("settle must be positive")
    period = float(np.median(np.diff(crossings)))
    if np.any(np.diff(crossings) > 1.5 * period) or np.any(np.diff(crossings) < 0.5 * period):
        raise MeasureError("a crossing is missing or doubled")
    spacing = float(np.median(np.diff(kicks)))
    bounds = np.concatenate(([kicks[0] - spacing], kicks, [kicks[-1] + spacing]))
    numbers = np.arange(crossings.size)

    shifts, phases = [], []
    for index, kick in enumerate(kicks):
        before = (crossings > bounds[index] + settle) & (crossings < kick)
        after = (crossings > kick + settle) & (crossings < bounds[index + 2])
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
            raise MeasureError(f"fewer than three settled crossings either side of kick {index}")
        chosen = before | after
        count = numbers[chosen] - numbers[chosen].mean()
        basis = np.column_stack([np.ones(count.size), count, count ** 2, after[chosen].astype(float)])
        solution, *_ = np.linalg.lstsq(basis, crossings[chosen], rcond=None)
        shifts.append(solution[3])
        last = crossings[crossings <= kick][-1]
        phases.append(((kick - last) / period) % 1.0)
    shifts = np.array(shifts)
    if np.max(np.abs(shifts)) > 0.1 * period:
        raise MeasureError("a kick moved the crossings by more than a tenth of a period")
    return shifts, np.array(phases)


def kick_charges(time, current, kicks, half_width, least=3):
    """Charge (C) of each current pulse, the trapezoid of the samples within half_width of its centre.

    The trapezoid of the simulator's own time points is the charge that its integration delivered,
    which a behavioural source without breakpoints can leave some percent off the nominal pulse.
    """
    time, current = paired(time, current, 3, "time and current")
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or not np.all(np.isfinite(kicks)) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("kicks must be a finite, increasing 1-D array")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not half_width > 0 or (kicks.size > 1 and np.min(np.diff(kicks)) <= 2 * half_width):
        raise MeasureError("the kicks' windows must be positive and apart")
    charges = []
    for index, kick in enumerate(kicks):
        start, stop = kick - half_width, kick + half_width
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"kick {index} at {kick * 1e9:.4f} ns is outside the run")
        inside = (time > start) & (time < stop)
        if np.count_nonzero(inside) < least:
            raise MeasureError(f"kick {index} has {np.count_nonzero(inside)} samples, fewer than {least}")
        grid = np.concatenate(([start], time[inside], [stop]))
        charges.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
    charges = np.array(charges)
    if np.any(charges <= 0):
        raise MeasureError(f"a kick carries no charge or charge of the wrong sign: {charges}")
    return charges


def noise_rms(frequency, density, low, high):
    """rms of a one-sided noise amplitude density (unit/sqrt(Hz)) between low and high, trapezoid."""
    frequency, density = paired(frequency, density, 2, "frequency and density")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("frequency must increase and density must not be negative")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9) or not low < high:
        raise MeasureError(f"density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g}")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(grid, frequency, density)
    return float(np.sqrt(np.trapezoid(values ** 2, grid)))


def slope_at_crossings(time, value, level, start=None):
    """Mean |dv/dt| at the rising crossings of level after start (V/s), from the samples either side."""
    time, value = paired(time, value, 3, "time and value")
    above = value >= level
    change = np.nonzero(~above[:-1] & above[1:])[0]
    if start is not None:
        change = change[time[change] >= start]
    if change.size < 2:
        raise MeasureError(f"only {change.size} rising crossings of {level:g}")
    slopes = (value[change + 1] - value[change]) / (time[change + 1] - time[change])
    return float(np.mean(slopes))


def settling_constant(time, value, start):
    """Time constant (s) of a first-order settling from start, from the time to cover 1 - 1/e of the way.

    The final value is taken as the mean of the last tenth of the run, which must be flat.
    """
    time, value = paired(time, value, 10, "time and value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    tail = value[time >= time[0] + 0.9 * (time[-1] - time[0])]
    final = float(np.mean(tail))
    travel = final - value[time >= start][0]
    if abs(travel) < 1e-3 or np.ptp(tail) > 0.02 * abs(travel):
        raise MeasureError("the run does not settle, or does not move")
    target = final - travel / np.e
    after = time >= start
    reached = crossings(time[after], value[after], target, "rise" if travel > 0 else "fall")
    if reached.size == 0:
        raise MeasureError("the value never covers 1 - 1/e of the way")
    return float(reached[0] - start), final


def operating_point(text):
    """Node voltages by name from an ngspice 'print all' of an operating point.

    Branch currents and the nodes inside kit devices carry a # and are left out.
    """
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name or " " in name:
            raise MeasureError(f"unreadable operating point line: {line!r}")
        if "#" in name:
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable operating point line: {line!r}") from None
        if not np.isfinite(values[name]):
            raise MeasureError(f"{name} is not a number")
    if not values:
        raise MeasureError("no node voltages in the operating point")
    return values


def nodeset_lines(values, skip=(), per_line=8):
    """A .nodeset card, with continuation lines, for every node of values not in skip."""
    names = [name for name in sorted(values) if name not in set(skip)]
    if not names:
        raise MeasureError("no node left to set")
    settings = [f"v({name})={values[name]:.6g}" for name in names]
    return [(".nodeset " if index == 0 else "+ ") + " ".join(settings[index:index + per_line])
            for index in range(0, len(settings), per_line)]
