"""Pump measurements: ripple at the reference, spur, the lock point of highest gain, trip points, trim steps,
port capacitance, overlap, charge a period, lock offset and the settling of vctrl."""

import numpy as np
from scipy.interpolate import PchipInterpolator

from measure import MeasureError, crossings, paired


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasureError("input holds a value that is not finite")


def ripple_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the component of value at frequency over whole periods in [start, stop].

    A straight line is fitted together with the sine and cosine, so that a slow drift of vctrl
    does not leak into the fundamental.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal 1-D arrays of 3 samples or more")
    _finite(time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not (frequency > 0 and start < stop):
        raise MeasureError("frequency must be positive and start before stop")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} is not inside the data")

    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 4:
        raise MeasureError(f"only {periods} whole periods in the window, 4 needed")
    samples = periods * 256
    grid = start + np.arange(samples) * (periods / frequency) / samples
    wave = np.interp(grid, time, value)

    phase = 2 * np.pi * frequency * (grid - start)
    span = grid - grid.mean()
    basis = np.column_stack([np.ones_like(grid), span, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def spur_dbc(kvco, amplitude, fref):
    """Narrow-band FM sideband of a ripple of peak amplitude (V) at fref on a gain kvco (Hz/V)."""
    kvco, amplitude, fref = float(kvco), float(amplitude), float(fref)
    if not (np.isfinite(kvco) and np.isfinite(amplitude) and np.isfinite(fref)):
        raise MeasureError("kvco, amplitude and fref must be finite")
    if kvco == 0 or amplitude <= 0 or fref <= 0:
        raise MeasureError("kvco must be non-zero, amplitude and fref positive")
    return 20 * np.log10(abs(kvco) * amplitude / (2 * fref))


def bands_near(probe_bands, frequencies, target, spread, bands=16):
    """Bands whose frequency, estimated from three probe bands, lies within spread band steps of target.

    The tank's 1/f^2 follows its capacitance, which grows by one bank element a band code, so it is
    taken as a quadratic in the band code through the three probes.
    """
    probe_bands = np.asarray(probe_bands, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if probe_bands.shape != (3,) or frequencies.shape != (3,) or np.unique(probe_bands).size != 3:
        raise MeasureError("three different probe bands with one frequency each are needed")
    _finite(probe_bands, frequencies)
    if np.any(frequencies <= 0) or not (target > 0 and spread > 0):
        raise MeasureError("frequencies, target and spread must be positive")
    codes = np.arange(bands)
    estimate = 1 / np.sqrt(np.polyval(np.polyfit(probe_bands, 1 / frequencies ** 2, 2), codes))
    if not np.all(np.isfinite(estimate)) or not np.all(np.diff(estimate) < 0):
        raise MeasureError("estimated band frequencies do not fall with the band code")
    step = np.mean(-np.diff(estimate))
    return [int(code) for code in codes[np.abs(estimate - target) <= spread * step]]


def highest_gain_lock(levels, curves, frequency_low, frequency_high, points=801):
    """Lock point (band, vctrl, frequency, gain in Hz/V) of highest gain over the bands' tuning curves.

    A lock point lies between the first and last level, at a frequency from frequency_low to
    frequency_high. Each curve is a monotone cubic (PCHIP) through its points, which keeps the
    direction of the measured points between them.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise MeasureError("at least three tuning levels are needed")
    _finite(levels)
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("tuning levels must rise")
    if not 0 < frequency_low < frequency_high:
        raise MeasureError("the frequency range must be positive and rising")
    if not curves:
        raise MeasureError("no tuning curves")
    grid = np.linspace(levels[0], levels[-1], points)
    best = None
    for band in sorted(curves):
        curve = np.asarray(curves[band], dtype=float)
        if curve.shape != levels.shape:
            raise MeasureError(f"band {band} has {curve.size} frequencies for {levels.size} levels")
        _finite(curve)
        steps = np.diff(curve)
        if np.any(curve <= 0) or not (np.all(steps > 0) or np.all(steps < 0)):
            raise MeasureError(f"band {band} is not a positive monotonic tuning curve")
        fit = PchipInterpolator(levels, curve)
        frequency = fit(grid)
        gain = np.abs(fit.derivative()(grid))
        inside = (frequency >= frequency_low) & (frequency <= frequency_high)
        if not np.any(inside):
            continue
        index = np.flatnonzero(inside)[np.argmax(gain[inside])]
        if best is None or gain[index] > best[3]:
            best = (int(band), float(grid[index]), float(frequency[index]), float(gain[index]))
    if best is None:
        raise MeasureError(f"no band locks from {frequency_low:g} to {frequency_high:g} Hz inside the levels")
    return best


def largest_step_pct(currents, nominal):
    """Largest difference of adjacent codes, in percent of nominal."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2:
        raise MeasureError("at least two codes are needed")
    _finite(currents)
    if not (np.isfinite(nominal) and nominal > 0):
        raise MeasureError("nominal must be positive")
    return float(np.max(np.abs(np.diff(currents))) / nominal * 100)


def mismatch_pct(source, sink):
    """Up minus down current over their mean, in percent, for each pair."""
    source = np.atleast_1d(np.asarray(source, dtype=float))
    sink = np.atleast_1d(np.asarray(sink, dtype=float))
    if source.shape != sink.shape or source.size == 0:
        raise MeasureError("source and sink must be equal and not empty")
    _finite(source, sink)
    mean = (source + sink) / 2
    if np.any(mean <= 0):
        raise MeasureError("pump current is not positive")
    return (source - sink) / mean * 100


def capacitance(frequency, susceptance):
    """Capacitance from the imaginary part of a port admittance, for each frequency."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    susceptance = np.atleast_1d(np.asarray(susceptance, dtype=float))
    if frequency.shape != susceptance.shape or frequency.size == 0:
        raise MeasureError("frequency and susceptance must be equal and not empty")
    _finite(frequency, susceptance)
    if np.any(frequency <= 0):
        raise MeasureError("frequency must be positive")
    return susceptance / (2 * np.pi * frequency)


def _uniform(time, value, start, stop, step):
    time, value = paired(time, value, 3, "time and value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not (start < stop and start >= time[0] and stop <= time[-1]):
        raise MeasureError(f"window {start} to {stop} is not inside the data")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


def overlap(time, up_gate, dn_gate, level, start, stop, periods):
    """Time a period with both sources switched to vctrl: up_gate below level and dn_gate above it.

    The up source's output switch is a pfet, on with its gate low, and the down sink's an nfet. Each
    gate must switch on at least once a period inside the window.
    """
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a whole number of at least 1")
    step = (stop - start) / 200000
    grid, up = _uniform(time, up_gate, start, stop, step)
    _, dn = _uniform(time, dn_gate, start, stop, step)
    up_on = up < level
    dn_on = dn > level
    for name, on in (("up", up_on), ("down", dn_on)):
        edges = np.count_nonzero(on[1:] & ~on[:-1])
        if edges < periods:
            raise MeasureError(f"{name} switch turned on {edges} times in {periods} periods")
    return float(np.count_nonzero(up_on & dn_on) * step / periods)


def swing_pct(value, vdd):
    """Excursion of a gate (largest minus smallest value) as a share of vdd."""
    value = np.asarray(value, dtype=float)
    if value.ndim != 1 or value.size < 2:
        raise MeasureError("a gate waveform of two samples or more is needed")
    _finite(value)
    if not vdd > 0:
        raise MeasureError("vdd must be positive")
    return float(np.ptp(value) / vdd * 100)


def charge_per_period(time, current, start, stop, periods):
    """Mean charge a period from a current over [start, stop], which must span the whole periods."""
    time, current = paired(time, current, 3, "time and current")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if periods < 1 or not (start < stop and start >= time[0] and stop <= time[-1]):
        raise MeasureError("window must lie inside the data and hold a period")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / periods)


def lock_offset(leads, charges):
    """Lead of the reference at which the net charge a period is zero, from a straight-line fit.

    The charge must grow with the lead (a later feedback edge gives more up charge), or the PFD and
    pump do not work.
    """
    leads = np.asarray(leads, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if leads.ndim != 1 or leads.shape != charges.shape or leads.size < 2:
        raise MeasureError("at least two leads with one charge each are needed")
    _finite(leads, charges)
    if np.ptp(leads) <= 0:
        raise MeasureError("the leads are all equal")
    slope, intercept = np.polyfit(leads, charges, 1)
    if not slope > 0:
        raise MeasureError(f"net charge does not grow with the lead (slope {slope:g} C/s)")
    return float(-intercept / slope)


def value_at(time, value, at):
    """Value interpolated at one time inside the data."""
    time, value = paired(time, value, 2, "time and value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at} is outside the data")
    return float(np.interp(at, time, value))


def largest_departure(time, value, start):
    """Largest distance of value from its value at start, from start to the end, with its sign."""
    time, value = paired(time, value, 2, "time and value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{start} is outside the data")
    first = np.interp(start, time, value)
    later = value[time >= start] - first
    return float(later[np.argmax(np.abs(later))])
