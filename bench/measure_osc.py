"""Tuning-curve and core-stress measurements of the LC oscillator."""

import numpy as np

from bench.measure import MeasureError, crossings, paired


def _curve(vctrl, freq):
    vctrl, freq = paired(vctrl, freq, 2, "vctrl and freq")
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("vctrl levels repeat")
    return vctrl, freq


def _at(vctrl, freq, v):
    if v < vctrl[0] - 1e-9 or v > vctrl[-1] + 1e-9:
        raise MeasureError(f"vctrl {v:.3f} V lies outside the swept {vctrl[0]:.3f} to {vctrl[-1]:.3f} V")
    return float(np.interp(v, vctrl, freq))


def band_steps(hold_freq):
    """Local band step of each band: mean spacing to its neighbours' hold-point frequencies."""
    hold = np.asarray(hold_freq, dtype=float)
    if hold.ndim != 1 or hold.size < 2 or not np.all(np.isfinite(hold)):
        raise MeasureError("need the hold-point frequencies of two bands or more")
    spacing = -np.diff(hold)
    if np.any(spacing <= 0):
        raise MeasureError("hold-point frequency does not fall with the band code")
    steps = np.empty_like(hold)
    steps[0], steps[-1] = spacing[0], spacing[-1]
    steps[1:-1] = 0.5 * (spacing[:-1] + spacing[1:])
    return steps


def reach_steps(vctrl, freq, hold_v, low_v, high_v, step):
    """Reach below and above the hold point, in band steps, with vctrl kept inside [low_v, high_v]."""
    vctrl, freq = _curve(vctrl, freq)
    if not step > 0:
        raise MeasureError("band step must be positive")
    if not low_v < hold_v < high_v:
        raise MeasureError("hold point must lie inside the vctrl window")
    hold = _at(vctrl, freq, hold_v)
    below = (hold - _at(vctrl, freq, low_v)) / step
    above = (_at(vctrl, freq, high_v) - hold) / step
    return below, above


def overlap_pct(band_low, band_high, hold_freq):
    """Each adjacent pair's overlap (top of band n+1 over bottom of band n) as a percentage of their step."""
    low = np.asarray(band_low, dtype=float)
    high = np.asarray(band_high, dtype=float)
    hold = np.asarray(hold_freq, dtype=float)
    if not (low.shape == high.shape == hold.shape) or low.ndim != 1 or low.size < 2:
        raise MeasureError("band edges and hold points must be equal 1-D arrays of 2 bands or more")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(np.isfinite(hold))):
        raise MeasureError("band edge that is not finite")
    step = hold[:-1] - hold[1:]
    if np.any(step <= 0):
        raise MeasureError("hold-point frequency does not fall with the band code")
    return 100.0 * (high[1:] - low[:-1]) / step


def kvco(vctrl, freq, v):
    """Slope df/dv at v, from the two levels either side of it (Hz/V)."""
    vctrl, freq = _curve(vctrl, freq)
    if v <= vctrl[0] or v >= vctrl[-1]:
        raise MeasureError(f"no level on both sides of {v:.3f} V")
    below = vctrl[vctrl < v - 1e-9][-1]
    above = vctrl[vctrl > v + 1e-9][0]
    return (_at(vctrl, freq, above) - _at(vctrl, freq, below)) / (above - below)


def kvco_ratio(vctrl, freq, hold_v, step, reach=1.1):
    """Largest over smallest Kvco across the lock range, reach steps either side of the hold point.

    Each segment's slope is placed at its midpoint, and the slope at either end of the lock range is
    interpolated between midpoints, so a segment that the range only touches counts in proportion.
    """
    vctrl, freq = _curve(vctrl, freq)
    if vctrl.size < 3:
        raise MeasureError("need three levels or more")
    if not step > 0:
        raise MeasureError("band step must be positive")
    slope = np.diff(freq) / np.diff(vctrl)
    # only the rising run of segments around the hold point counts; the lock range must lie inside it
    around = int(np.clip(np.searchsorted(vctrl, hold_v) - 1, 0, slope.size - 1))
    if slope[around] <= 0:
        raise MeasureError("tuning curve is not rising at the hold point")
    first, last = around, around
    while first > 0 and slope[first - 1] > 0:
        first -= 1
    while last < slope.size - 1 and slope[last + 1] > 0:
        last += 1
    cut_below, cut_above = first > 0, last < slope.size - 1
    vctrl, freq, slope = vctrl[first:last + 2], freq[first:last + 2], slope[first:last + 1]
    middle = 0.5 * (vctrl[1:] + vctrl[:-1])
    hold = _at(vctrl, freq, hold_v)
    # a lock range that runs past the sweep is taken to the sweep's end, as np.interp does
    if (cut_below and hold - reach * step < freq[0]) or (cut_above and hold + reach * step > freq[-1]):
        raise MeasureError("tuning curve is not rising over the whole lock range")
    ends = np.interp([hold - reach * step, hold + reach * step], freq, vctrl)
    inside = slope[(middle > ends[0]) & (middle < ends[1])]
    gains = np.concatenate([np.interp(ends, middle, slope), inside])
    return float(np.max(gains) / np.min(gains))


def saturation_margin(vds, vdsat, current, share=0.1):
    """Least vds - vdsat (magnitudes) over the samples where the device carries share of its peak current."""
    vds = np.abs(np.asarray(vds, dtype=float))
    vdsat = np.abs(np.asarray(vdsat, dtype=float))
    current = np.abs(np.asarray(current, dtype=float))
    if not (vds.shape == vdsat.shape == current.shape) or vds.ndim != 1 or vds.size < 3:
        raise MeasureError("vds, vdsat and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat)) and np.all(np.isfinite(current))):
        raise MeasureError("waveform holds a value that is not finite")
    if not np.max(current) > 0:
        raise MeasureError("device carries no current")
    conducting = current >= share * np.max(current)
    return float(np.min(vds[conducting] - vdsat[conducting]))


def largest_pair(terminals):
    """Largest voltage between any two of a device's terminals over time; terminals maps name to waveform."""
    waves = [np.asarray(wave, dtype=float) for wave in terminals.values()]
    if len(waves) < 2:
        raise MeasureError("need two terminals or more")
    shape = waves[0].shape
    if any(wave.shape != shape or wave.ndim != 1 or wave.size == 0 for wave in waves):
        raise MeasureError("terminal waveforms must be equal 1-D arrays")
    stack = np.vstack(waves)
    if not np.all(np.isfinite(stack)):
        raise MeasureError("waveform holds a value that is not finite")
    return float(np.max(np.max(stack, axis=0) - np.min(stack, axis=0)))


def tuning_range(band_low, band_high):
    """Lowest and highest frequency that any band reaches inside the vctrl window."""
    low = np.asarray(band_low, dtype=float)
    high = np.asarray(band_high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 1:
        raise MeasureError("band edges must be equal 1-D arrays")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("band edge that is not finite")
    if np.any(high <= low):
        raise MeasureError("a band whose top edge is not above its bottom edge")
    return float(np.min(low)), float(np.max(high))


def conduction_share(time, current, share=0.1):
    """Part of the time during which a device carries at least share of its peak current."""
    time, current = paired(time, current, 3, "time and current")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    current = np.abs(current)
    if not np.max(current) > 0:
        raise MeasureError("device carries no current")
    on = current >= share * np.max(current)
    # trapezoid weights, so an uneven time step counts by its length
    weight = np.zeros_like(time)
    weight[:-1] += 0.5 * np.diff(time)
    weight[1:] += 0.5 * np.diff(time)
    return float(np.sum(weight[on]) / np.sum(weight))


def settling_error(time, value, start, stop, level=0.0):
    """Frequency of the second half of [start, stop] less that of the first half (Hz).

    Each half is timed by its crossings of both directions, so a half of two and a half cycles still
    gives four half periods.
    """
    if not stop > start:
        raise MeasureError("window must end after it starts")
    edges = crossings(time, value, level, "both")
    middle = 0.5 * (start + stop)
    rates = []
    for low, high in ((start, middle), (middle, stop)):
        inside = edges[(edges >= low) & (edges <= high)]
        if inside.size < 4:
            raise MeasureError(f"only {inside.size} crossings in half a window, 4 needed")
        rates.append(0.5 * (inside.size - 1) / (inside[-1] - inside[0]))
    return rates[1] - rates[0]


def loaded_q(freq, magnitude):
    """Resonance frequency and loaded Q (centre over the -3 dB width) of an impedance peak."""
    freq, magnitude = paired(freq, magnitude, 5, "frequency and impedance")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not increase")
    if np.any(magnitude <= 0):
        raise MeasureError("impedance magnitude must be positive")
    peak = int(np.argmax(magnitude))
    half = magnitude[peak] / np.sqrt(2.0)
    below = np.nonzero(magnitude[:peak] < half)[0]
    above = np.nonzero(magnitude[peak:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the -3 dB points of the peak lie outside the sweep")
    i = below[-1]
    low = np.interp(half, [magnitude[i], magnitude[i + 1]], [freq[i], freq[i + 1]])
    j = peak + above[0]
    high = np.interp(half, [magnitude[j], magnitude[j - 1]], [freq[j], freq[j - 1]])
    centre = float(np.sqrt(low * high))
    return centre, centre / float(high - low)


def drift_margin(below, above, drift, placement=1.0):
    """Least reach left after a placement and a drift, each band; drift in steps, positive upward.

    A band whose hold point rises must be pulled down by the loop, so a rise is taken from the reach
    below and a fall from the reach above.
    """
    below = np.asarray(below, dtype=float)
    above = np.asarray(above, dtype=float)
    drift = np.asarray(drift, dtype=float)
    if not (below.shape == above.shape == drift.shape) or below.ndim != 1 or below.size < 1:
        raise MeasureError("reach and drift must be equal 1-D arrays")
    if not (np.all(np.isfinite(below)) and np.all(np.isfinite(above)) and np.all(np.isfinite(drift))):
        raise MeasureError("reach or drift that is not finite")
    reach = np.where(drift > 0, below, above)
    return float(np.min(reach - placement - np.abs(drift)))


def pushing(freq_low, freq_high, supply_low, supply_high):
    """Largest frequency change per volt of supply over the bands given (Hz/V, signed)."""
    freq_low, freq_high = paired(freq_low, freq_high, 1, "frequencies at the two supplies")
    if not supply_high > supply_low:
        raise MeasureError("supplies must be given low first")
    slope = (freq_high - freq_low) / (supply_high - supply_low)
    return float(slope[np.argmax(np.abs(slope))])


def ripple(time, value, start, stop):
    """Peak-to-peak of a waveform inside [start, stop] about its straight-line trend."""
    time, value = paired(time, value, 3, "time and value")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three samples in the window")
    t, v = time[inside], value[inside]
    trend = np.polyval(np.polyfit(t - t[0], v, 1), t - t[0])
    return float(np.ptp(v - trend))
