"""Tuning-curve, settling, stress and small-signal measurements of the LC oscillator."""

import numpy as np

from measure import MeasureError, crossings, frequency, paired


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


def _whole_cycles(time, value, edges):
    time, value = paired(time, value, 3, "time and value")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("need two increasing cycle edges or more")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("cycle edges lie outside the waveform")
    return time, value, edges


def single_trip(sweep, output, level, edge):
    """The one point (V) at which a comparator output crosses level in a rising dc sweep."""
    found = crossings(sweep, output, level, edge)
    if found.size != 1:
        raise MeasureError(f"{found.size} {edge} crossings where one was expected")
    return float(found[0])


def oscillation(time, vdiff, start, stop, least_peak):
    """Frequency (Hz) and differential peak (V) over [start, stop]; a smaller peak than least_peak is a dead tank."""
    time, vdiff = paired(time, vdiff, 3, "time and vdiff")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError("window holds fewer than three samples")
    peak = float(np.max(np.abs(vdiff[window])))
    if peak < least_peak:
        raise MeasureError(f"no oscillation ({peak:.3g} V peak)")
    return frequency(time, vdiff, 0.0, start=start, stop=stop), peak


def cycle_edges(time, vdiff, start, stop, least_cycles=4):
    """Rising zero crossings of vdiff inside [start, stop], bounding whole cycles."""
    edges = crossings(time, vdiff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least_cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges, {least_cycles + 1} needed")
    return edges


def cycle_mean(time, value, edges):
    """Mean of value over the whole cycles from the first edge to the last (trapezoidal)."""
    time, value, edges = _whole_cycles(time, value, edges)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    ends = np.interp(edges[[0, -1]], time, area)
    return float((ends[1] - ends[0]) / (edges[-1] - edges[0]))


def band_points(vctrl, freq, hold_v, low_v, high_v):
    """Frequency of one band at the hold point and at the low and high ends of the vctrl window."""
    vctrl, freq = _curve(vctrl, freq)
    if not low_v < hold_v < high_v:
        raise MeasureError("hold point must lie inside the vctrl window")
    return _at(vctrl, freq, hold_v), _at(vctrl, freq, low_v), _at(vctrl, freq, high_v)


def tuning_range(band_low, band_high):
    """Lowest and highest frequency that any band reaches inside the vctrl window (fmin, fmax)."""
    low, high = paired(band_low, band_high, 2, "band low and high ends")
    if np.any(high <= low):
        raise MeasureError("a band's high end is not above its low end")
    return float(np.min(low)), float(np.max(high))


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
    if not step > 0:
        raise MeasureError("band step must be positive")
    hold, low, high = band_points(vctrl, freq, hold_v, low_v, high_v)
    return (hold - low) / step, (high - hold) / step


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


def kvco_ratio(vctrl, freq, low_v, high_v, beyond=0.0):
    """Greatest over least Kvco across the window [low_v, high_v], with the two segments that set it.

    Each segment between adjacent levels that the window covers gives one chord slope. The window may
    pass the outer levels by at most beyond (V), and the outer segments' slopes are then held out to
    its ends. Returns (ratio, greatest, least), each segment as (start_v, stop_v, slope in Hz/V).
    """
    vctrl, freq = _curve(vctrl, freq)
    if not (np.isfinite(low_v) and np.isfinite(high_v) and low_v < high_v):
        raise MeasureError("window must be two finite ends, low below high")
    if not 0 <= beyond:
        raise MeasureError("window allowance beyond the levels must not be negative")
    if low_v < vctrl[0] - beyond - 1e-9 or high_v > vctrl[-1] + beyond + 1e-9:
        raise MeasureError(f"window {low_v:.3f} to {high_v:.3f} V reaches past the levels "
                           f"{vctrl[0]:.3f} to {vctrl[-1]:.3f} V by more than {beyond:.3f} V")
    slope = np.diff(freq) / np.diff(vctrl)
    if np.any(slope <= 0):
        raise MeasureError("tuning curve is not rising")

    covered = (vctrl[1:] > low_v + 1e-9) & (vctrl[:-1] < high_v - 1e-9)
    if not np.any(covered):
        raise MeasureError("window covers no segment")
    segments = [(float(vctrl[index]), float(vctrl[index + 1]), float(slope[index]))
                for index in np.flatnonzero(covered)]
    greatest = max(segments, key=lambda segment: segment[2])
    least = min(segments, key=lambda segment: segment[2])
    return greatest[2] / least[2], greatest, least


def bias_offsets(means, settled):
    """Each slow node's offset (V) from its settled value; means and settled map node to volts."""
    missing = sorted(set(means) ^ set(settled))
    if missing or not means:
        raise MeasureError("nodes without both a mean and a settled value: " + " ".join(missing))
    offsets = {node: float(means[node]) - float(settled[node]) for node in means}
    if not all(np.isfinite(value) for value in offsets.values()):
        raise MeasureError("a bias node value is not finite")
    return offsets


def follow_offsets(means, followed):
    """Each node's offset (V) from the node that it follows, over the same cycles; followed maps node to node."""
    missing = sorted({node for pair in followed.items() for node in pair} - set(means))
    if missing or not followed:
        raise MeasureError("nodes without a mean: " + " ".join(missing))
    offsets = {node: float(means[node]) - float(means[source]) for node, source in followed.items()}
    if not all(np.isfinite(value) for value in offsets.values()):
        raise MeasureError("a node value is not finite")
    return offsets


def worst_offset(offsets, tolerance):
    """The node furthest outside its tolerance, as (node, offset, share of tolerance); share above 1 is unsettled."""
    missing = sorted(set(offsets) ^ set(tolerance))
    if missing or not offsets:
        raise MeasureError("nodes without both an offset and a tolerance: " + " ".join(missing))
    if not all(tolerance[node] > 0 for node in tolerance):
        raise MeasureError("tolerances must be positive")
    shares = {node: abs(offsets[node]) / tolerance[node] for node in offsets}
    node = max(shares, key=shares.get)
    return node, offsets[node], shares[node]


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


def conduction_share(time, current, edges, share=0.1):
    """Share of the whole cycles between edges in which the device carries share of its peak current.

    The time above the threshold is taken from linearly interpolated crossings, not counted in samples.
    """
    time, current, edges = _whole_cycles(time, current, edges)
    magnitude = np.abs(current)
    inside = (time > edges[0]) & (time < edges[-1])
    grid = np.concatenate([[edges[0]], time[inside], [edges[-1]]])
    values = np.interp(grid, time, magnitude)
    peak = np.max(values)
    if not peak > 0:
        raise MeasureError("device carries no current")
    threshold = share * peak
    first, second = values[:-1], values[1:]
    high, low = np.maximum(first, second), np.minimum(first, second)
    span = np.where(high > low, high - low, 1.0)
    above = np.clip((high - threshold) / span, 0.0, 1.0)
    above = np.where(high > low, above, (low >= threshold).astype(float))
    return float(np.sum(above * np.diff(grid)) / (edges[-1] - edges[0]))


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


def worst_device(devices):
    """The device with the largest terminal-pair voltage, as (name, volts); devices maps name to terminals."""
    if not devices:
        raise MeasureError("no devices")
    pairs = {name: largest_pair(terminals) for name, terminals in devices.items()}
    name = max(pairs, key=pairs.get)
    return name, pairs[name]


def resonance(freq, admittance):
    """Resonance of a parallel tank from its admittance: frequency (Hz), conductance (S) and dB/dw (F).

    The resonance is the one rising zero of the susceptance inside the sweep.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 5:
        raise MeasureError("frequency and admittance must be equal 1-D arrays of 5 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))):
        raise MeasureError("admittance holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not increase")
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size != 1:
        raise MeasureError(f"{rising.size} resonances in the sweep where one was expected")
    index = int(rising[0])
    b0, b1 = susceptance[index], susceptance[index + 1]
    f0, f1 = freq[index], freq[index + 1]
    fraction = -b0 / (b1 - b0)
    f_res = f0 + fraction * (f1 - f0)
    conductance = admittance.real[index] + fraction * (admittance.real[index + 1] - admittance.real[index])
    slope = (b1 - b0) / (2 * np.pi * (f1 - f0))
    return float(f_res), float(conductance), float(slope)


def tank_q(freq, admittance):
    """Loaded Q of a parallel tank, w0 (dB/dw) / (2 G) at its resonance."""
    f_res, conductance, slope = resonance(freq, admittance)
    if not conductance > 0:
        raise MeasureError(f"tank conductance {conductance:.3g} S is not a loss")
    return np.pi * f_res * slope / conductance


def startup_gain(freq, loss, active):
    """Small-signal loop gain at the resonance of the tank's loss admittance: -Re(active) / Re(loss).

    loss is the tank's admittance without the core's transconductance and active is that
    transconductance's own share, so a gain above 1 means that the band grows from rest.
    """
    freq = np.asarray(freq, dtype=float)
    active = np.asarray(active, dtype=complex)
    if active.shape != freq.shape or not np.all(np.isfinite(active)):
        raise MeasureError("active admittance must match the frequencies and be finite")
    f_res, conductance, _ = resonance(freq, loss)
    if not conductance > 0:
        raise MeasureError(f"tank conductance {conductance:.3g} S is not a loss")
    return float(-np.interp(f_res, freq, active.real) / conductance)


def pushing(supply, freq):
    """Supply pushing (Hz/V), the slope of frequency over supply from a least-squares line."""
    supply, freq = paired(supply, freq, 2, "supply and freq")
    if np.ptp(supply) <= 0:
        raise MeasureError("supply levels must differ")
    return float(np.polyfit(supply, freq, 1)[0])
