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


def pass_band(frequencies, passed, centre):
    """Lowest and highest frequency of the unbroken run of passing frequencies around centre.

    An empty run, when centre itself fails, gives the highest frequency tried as its lowest and the
    lowest tried as its highest, the bounds of an empty set, so that neither edge can meet a range.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    passed = np.asarray(passed)
    if frequencies.ndim != 1 or frequencies.size == 0 or passed.shape != frequencies.shape:
        raise MeasureError("frequencies and results must be equal 1-D lists")
    if passed.dtype != bool:
        raise MeasureError("results must be true or false")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must increase")
    matches = np.nonzero(frequencies == centre)[0]
    if matches.size != 1:
        raise MeasureError(f"centre {centre} is not one of the frequencies tried")
    index = matches[0]
    if not passed[index]:
        return float(frequencies[-1]), float(frequencies[0])
    low = index
    while low > 0 and passed[low - 1]:
        low -= 1
    high = index
    while high < frequencies.size - 1 and passed[high + 1]:
        high += 1
    return float(frequencies[low]), float(frequencies[high])


def standby(time, ref2, fb, level, start):
    """ref2 frequency in Hz and the number of fb crossings after start, with the divider disabled."""
    ref2_hz = frequency(time, ref2, level, start=start)
    edges = crossings(time, fb, level, "both")
    return ref2_hz, int(np.count_nonzero(edges >= start))
