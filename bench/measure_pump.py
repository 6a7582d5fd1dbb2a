"""Pump measurements: ripple at the reference, spur, trip points, trim steps, port capacitance."""

import numpy as np

from bench.measure import MeasureError, crossings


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


def gain(frequency_low, frequency_high, control_low, control_high):
    """Oscillator gain in Hz/V from two points of the tuning curve."""
    values = np.array([frequency_low, frequency_high, control_low, control_high], dtype=float)
    _finite(values)
    if control_high == control_low:
        raise MeasureError("the two control voltages are equal")
    if frequency_low <= 0 or frequency_high <= 0:
        raise MeasureError("frequencies must be positive")
    return (frequency_high - frequency_low) / (control_high - control_low)


def trip_point(sweep, output, level, edge):
    """Sweep value at which output crosses level; exactly one crossing of that edge is accepted."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    points = crossings(sweep, output, level, edge)
    other = crossings(sweep, output, level, "fall" if edge == "rise" else "rise")
    if points.size != 1 or other.size != 0:
        raise MeasureError(f"{points.size} {edge} and {other.size} opposite crossings, one {edge} expected")
    return float(points[0])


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
