"""Random jitter estimate: oscillator noise through its ISF, and every source shaped by the loop.

Every spectral density here is one-sided.  Time noise S_tau (s^2/Hz) is the density of the
edge-time deviation; phase noise L(f) = (2 pi f0)^2 S_tau / 2.
"""

import numpy as np

from model.zdomain import LoopError, closed_loop

BOLTZMANN = 1.380649e-23
BAND_LOW_HZ = 10e3


class JitterError(ValueError):
    pass


def _array(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise JitterError(f"{name} must be finite and not empty")
    return values


def cycle_mean(phases, values):
    """Mean over one cycle of a periodic function sampled at phases in [0, 1), trapezoid rule."""
    phases = _array(phases, "phases")
    values = _array(values, "values")
    if phases.shape != values.shape or phases.ndim != 1 or phases.size < 3:
        raise JitterError("phases and values must be equal 1-D arrays of three points or more")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise JitterError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise JitterError("phases repeat")
    closed_phases = np.concatenate((phases, [phases[0] + 1]))
    closed_values = np.concatenate((values, [values[0]]))
    return float(np.sum(0.5 * (closed_values[1:] + closed_values[:-1]) * np.diff(closed_phases)))


def periodic_shift(phases, values, shift):
    """Values of a periodic sampled function at phases + shift, by linear interpolation."""
    phases = _array(phases, "phases")
    values = _array(values, "values")
    order = np.argsort(phases)
    return np.interp((phases + shift) % 1.0, phases[order], values[order], period=1.0)


def isf_diffusion(phases, isf, current_density):
    """Growth rate of the edge-time variance (s^2/s) from white noise current at one node.

    isf is the edge-time shift per injected charge (s/C) and current_density the one-sided noise
    current density (A^2/Hz) at the cycle's bias points, both at phases.
    """
    isf = _array(isf, "isf")
    current_density = _array(current_density, "current density")
    if np.any(current_density < 0):
        raise JitterError("a noise density is negative")
    return 0.5 * cycle_mean(phases, isf ** 2 * current_density)


def upconverted_gain(phases, isf, density):
    """Cycle mean of isf times the noise current amplitude: the gain (1/s per sqrt(Hz)) that
    carries slow noise, flicker above all, into the edge-time rate."""
    density = _array(density, "density")
    if np.any(density < 0):
        raise JitterError("a noise density is negative")
    return cycle_mean(phases, np.asarray(isf, dtype=float) * np.sqrt(density))


def random_walk(frequency_hz, diffusion):
    """S_tau of an edge time whose variance grows at diffusion s^2/s."""
    frequency_hz = _array(frequency_hz, "frequency")
    return 2 * diffusion / (2 * np.pi * frequency_hz) ** 2


def rate_noise(frequency_hz, rate_density):
    """S_tau of an edge time whose rate (s/s) has the one-sided density rate_density (1/Hz)."""
    frequency_hz = _array(frequency_hz, "frequency")
    return np.asarray(rate_density, dtype=float) / (2 * np.pi * frequency_hz) ** 2


def phase_noise_dbc(f0_hz, time_density):
    """Single-sideband phase noise (dBc/Hz) of a carrier at f0 from S_tau."""
    time_density = _array(time_density, "time density")
    if np.any(time_density <= 0) or not f0_hz > 0:
        raise JitterError("phase noise needs a positive carrier and densities")
    return 10 * np.log10((2 * np.pi * f0_hz) ** 2 * time_density / 2)


def figure_of_merit(phase_noise, f0_hz, offset_hz, power_w):
    """FoM = PN - 20 log10(f0 / offset) + 10 log10(P / 1 mW)."""
    if not (f0_hz > 0 and offset_hz > 0 and power_w > 0):
        raise JitterError("carrier, offset and power must be positive")
    return float(phase_noise - 20 * np.log10(f0_hz / offset_hz) + 10 * np.log10(power_w / 1e-3))


def sampled_white(rate_hz, sigma_s):
    """S_tau of white edge-time noise of sigma per edge at rate edges a second."""
    if not (rate_hz > 0 and sigma_s >= 0):
        raise JitterError("rate must be positive and sigma not negative")
    return 2 * sigma_s ** 2 / rate_hz


def loop_shaping(params, fref_hz, icp, kvco, frequency_hz, c2=None):
    """|L/(1+L)|^2 for sources at the pfd and |1/(1+L)|^2 for sources in the oscillator."""
    frequency_hz = _array(frequency_hz, "frequency")
    if np.any(frequency_hz >= 0.5 * fref_hz):
        raise LoopError("loop shaping holds below half the reference only")
    _, reference, oscillator = closed_loop(params, fref_hz, icp, kvco, frequency_hz, c2)
    return np.abs(reference) ** 2, np.abs(oscillator) ** 2


def integrate(frequency_hz, density, low_hz, high_hz):
    """rms (square root of the integral of density from low to high), trapezoid on log frequency."""
    frequency_hz = _array(frequency_hz, "frequency")
    density = _array(density, "density")
    if frequency_hz.shape != density.shape or np.any(np.diff(frequency_hz) <= 0):
        raise JitterError("frequency must increase and match density")
    if frequency_hz[0] > low_hz * (1 + 1e-9) or frequency_hz[-1] < high_hz * (1 - 1e-9):
        raise JitterError(f"density covers {frequency_hz[0]:g} to {frequency_hz[-1]:g} Hz, "
                          f"not {low_hz:g} to {high_hz:g} Hz")
    if np.any(density < 0):
        raise JitterError("a density is negative")
    inside = (frequency_hz >= low_hz * (1 - 1e-9)) & (frequency_hz <= high_hz * (1 + 1e-9))
    f, s = frequency_hz[inside], density[inside]
    return float(np.sqrt(np.trapezoid(s * f, np.log(f))))


def frequency_grid(fref_hz, points_per_decade=40):
    """Offsets from 10 kHz to half the reference, log spaced, ending exactly at fref/2."""
    high = 0.5 * fref_hz
    count = int(np.ceil(np.log10(high / BAND_LOW_HZ) * points_per_decade)) + 1
    grid = np.geomspace(BAND_LOW_HZ, high, count)
    grid[-1] = high * (1 - 1e-12)
    return grid


def pulsed_density(density, white, duty):
    """Noise current of a source that conducts for a share duty of each reference period.

    Its white part is sampled into pulses and keeps duty of its density; its slow (flicker)
    part only scales the charge of each pulse, so it keeps duty^2 of its density.
    """
    density = _array(density, "density")
    if not (0 < duty <= 1) or white < 0:
        raise JitterError("duty must lie in (0, 1] and the white density must not be negative")
    white = np.minimum(white, density)
    return duty * white + duty ** 2 * (density - white)
