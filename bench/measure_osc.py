"""Tuning-curve and core-stress measurements of the LC oscillator."""

import numpy as np

from bench.measure import MeasureError, paired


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
    if np.any(slope <= 0):
        raise MeasureError("tuning curve is not rising")
    middle = 0.5 * (vctrl[1:] + vctrl[:-1])
    hold = _at(vctrl, freq, hold_v)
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
