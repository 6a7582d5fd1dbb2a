"""Sampled open-loop gain of the charge-pump loop and the figures taken from it."""

import numpy as np
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


def _terms(params, fref_hz, icp, kvco, c2=None):
    if not (np.isfinite(fref_hz) and fref_hz > 0):
        raise LoopError("fref_hz must be positive")
    if not (np.isfinite(icp) and icp > 0 and np.isfinite(kvco) and kvco > 0):
        raise LoopError(f"pump current {icp} A and oscillator gain {kvco} Hz/V must be positive")
    period = 1.0 / fref_hz
    c1, r = params.c1_f, params.r_ohm
    c2 = params.c2_f if c2 is None else c2
    return dict(period=period, gain=icp * kvco * period / params.ratio, total=c1 + c2,
                zero=r * c1, pole=r * c1 * c2 / (c1 + c2), delay=params.delay_s)


def gain_samples(params, fref_hz, icp, kvco, count, c2=None):
    """Feedback edge shift at reference edges 1..count after a unit time error at edge 0 (s/s).

    The pump charge of edge 0 moves the oscillator phase from then on, and edge n sees the
    oscillator as it was one divider and pfd delay earlier.
    """
    term = _terms(params, fref_hz, icp, kvco, c2)
    times = np.arange(1, count + 1) * term["period"] - term["delay"]
    times = np.maximum(times, 0.0)
    step = times + (term["zero"] - term["pole"]) * (1 - np.exp(-times / term["pole"]))
    return term["gain"] * step / term["total"]


def open_loop_gain(params, fref_hz, icp, kvco, frequency_hz, c2=None):
    """Sampled open-loop gain L(exp(j w T)) at each frequency, closed form of the modified z-transform."""
    term = _terms(params, fref_hz, icp, kvco, c2)
    period, pole, zero = term["period"], term["pole"], term["zero"]
    first = int(np.floor(term["delay"] / period)) + 1
    lead = first * period - term["delay"]
    decay = np.exp(-period / pole)
    w = np.exp(-2j * np.pi * np.asarray(frequency_hz, dtype=complex) * period)
    series = (period * w / (1 - w) ** 2 + (lead + zero - pole) / (1 - w)
              - (zero - pole) * np.exp(-lead / pole) / (1 - decay * w))
    return term["gain"] / term["total"] * w ** first * series


def continuous_gain(params, icp, kvco, frequency_hz):
    """Continuous-time open-loop gain with the divider and pfd delay, no sampling."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    c1, c2, r = params.c1_f, params.c2_f, params.r_ohm
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * kvco * impedance / (params.ratio * s) * np.exp(-s * params.delay_s)


def crossover(gain, low_hz, high_hz, points=400):
    """First frequency at which |gain(f)| falls through 1, and the phase margin there in degrees."""
    if not 0 < low_hz < high_hz:
        raise LoopError(f"no frequency range from {low_hz:g} to {high_hz:g} Hz")
    grid = np.geomspace(low_hz, high_hz, points)
    magnitude = np.abs(gain(grid))
    if not np.all(np.isfinite(magnitude)):
        raise LoopError("open-loop gain is not finite")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError(f"open-loop gain does not cross 1 between {low_hz:g} and {high_hz:g} Hz")
    index = below[0]
    frequency = brentq(lambda f: np.log(np.abs(gain(f))), grid[index - 1], grid[index], xtol=1e-3)
    phase = np.degrees(np.angle(gain(frequency)))
    if phase > 0:
        phase -= 360
    return float(frequency), float(180 + phase)


def open_loop(params, fref_hz, band, trim, vctrl):
    """Bandwidth (Hz) and phase margin (degrees) of the sampled loop at one lock point, with the pump's
    charge gain there."""
    if not (np.isfinite(fref_hz) and fref_hz > 0):
        raise LoopError("fref_hz must be positive")
    icp = params.gain(trim, vctrl)
    kvco = params.kvco(band, vctrl)
    c2 = params.c2_at(vctrl)
    return crossover(lambda f: open_loop_gain(params, fref_hz, icp, kvco, f, c2), 1e3, 0.5 * fref_hz)


def closed_loop(params, fref_hz, icp, kvco, frequency_hz, c2=None):
    """Open-loop gain L and the output transfers of the loop: L/(1+L) for reference-side
    sources and 1/(1+L) for the oscillator, at each frequency below fref/2."""
    loop = open_loop_gain(params, fref_hz, icp, kvco, frequency_hz, c2)
    return loop, loop / (1 + loop), 1 / (1 + loop)
