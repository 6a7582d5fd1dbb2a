"""Random jitter estimate: oscillator noise through its ISF, and every source shaped by the loop.

Every spectral density here is one-sided.  Time noise S_tau (s^2/Hz) is the density of the
edge-time deviation; phase noise L(f) = (2 pi f0)^2 S_tau / 2.
"""

import numpy as np

from model.zdomain import LoopError, open_loop_gain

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


def weighted_diffusion(phases, rate_density):
    """Growth rate of the edge-time variance (s^2/s) from white noise whose edge-time rate has the
    one-sided density rate_density (1/Hz) at the cycle's bias points, such as the density of
    isf_p i_p + isf_n i_n taken as one sum."""
    rate_density = _array(rate_density, "rate density")
    if np.any(rate_density < 0):
        raise JitterError("a noise density is negative")
    return 0.5 * cycle_mean(phases, rate_density)


def isf_diffusion(phases, isf, current_density):
    """Growth rate of the edge-time variance (s^2/s) from white noise current at one node.

    isf is the edge-time shift per injected charge (s/C) and current_density the one-sided noise
    current density (A^2/Hz) at the cycle's bias points, both at phases.
    """
    isf = _array(isf, "isf")
    current_density = _array(current_density, "current density")
    if np.any(current_density < 0):
        raise JitterError("a noise density is negative")
    return weighted_diffusion(phases, isf ** 2 * current_density)


def upconverted_gain(phases, isf, density):
    """Cycle mean of isf times the noise current amplitude: the gain (1/s per sqrt(Hz)) that
    carries slow noise, flicker above all, into the edge-time rate."""
    density = _array(density, "density")
    if np.any(density < 0):
        raise JitterError("a noise density is negative")
    return cycle_mean(phases, np.asarray(isf, dtype=float) * np.sqrt(density))


def summed_amplitude(isf_p, isf_n, density_p, density_n, density_sum):
    """Signed amplitude (1/s per sqrt(Hz)) of the slow noise of isf_p i_p + isf_n i_n at each state.

    density_sum is the density of the weighted sum from one analysis, which holds the correlation
    of i_p and i_n.  Its square root takes the sign that isf_p sqrt(density_p) + rho isf_n
    sqrt(density_n) has, rho being the correlation of i_p and i_n that the three densities give,
    so that a state whose noise slows the edge counts against one that speeds it.
    """
    isf_p, isf_n = _array(isf_p, "isf_p"), _array(isf_n, "isf_n")
    density_p, density_n = _array(density_p, "density_p"), _array(density_n, "density_n")
    density_sum = _array(density_sum, "density of the sum")
    if not isf_p.shape == isf_n.shape == density_p.shape == density_n.shape == density_sum.shape:
        raise JitterError("weights and densities must have one value a state")
    if np.any(density_p < 0) or np.any(density_n < 0) or np.any(density_sum < 0):
        raise JitterError("a noise density is negative")
    cross = density_sum - isf_p ** 2 * density_p - isf_n ** 2 * density_n
    scale = 2 * np.abs(isf_p * isf_n) * np.sqrt(density_p * density_n)
    rho = np.divide(cross * np.sign(isf_p * isf_n), scale, out=np.zeros_like(cross), where=scale > 0)
    rho = np.clip(rho, -1.0, 1.0)
    lead = isf_p * np.sqrt(density_p) + rho * isf_n * np.sqrt(density_n)
    return np.where(lead < 0, -1.0, 1.0) * np.sqrt(density_sum)


def random_walk(frequency_hz, diffusion):
    """S_tau of an edge time whose variance grows at diffusion s^2/s."""
    frequency_hz = _array(frequency_hz, "frequency")
    return 2 * diffusion / (2 * np.pi * frequency_hz) ** 2


def rate_noise(frequency_hz, rate_density):
    """S_tau of an edge time whose rate (s/s) has the one-sided density rate_density (1/Hz)."""
    frequency_hz = _array(frequency_hz, "frequency")
    return np.asarray(rate_density, dtype=float) / (2 * np.pi * frequency_hz) ** 2


def voltage_to_rate(voltage_density, kvco_hz_v, f0_hz):
    """Edge-time rate density (1/Hz) of an oscillator whose tuning node carries voltage_density (V^2/Hz):
    a volt moves the frequency by kvco, a share kvco/f0 of it."""
    voltage_density = _array(voltage_density, "voltage density")
    if not (kvco_hz_v > 0 and f0_hz > 0) or np.any(voltage_density < 0):
        raise JitterError("Kvco and f0 must be positive and the density not negative")
    return (kvco_hz_v / f0_hz) ** 2 * voltage_density


def shared_density(core, varactor, both, reference_weight, weight):
    """Density of core + weight * varactor, from the densities of core, of varactor and of
    core + reference_weight * varactor, so that a source that moves both keeps its correlation
    when the varactor's weight (Kvco/f0) changes from case to case."""
    core, varactor, both = _array(core, "core"), _array(varactor, "varactor"), _array(both, "both")
    if not core.shape == varactor.shape == both.shape:
        raise JitterError("the three densities must have one value a frequency")
    if np.any(core < 0) or np.any(varactor < 0) or np.any(both < 0):
        raise JitterError("a noise density is negative")
    if not (np.isfinite(reference_weight) and reference_weight != 0 and np.isfinite(weight)):
        raise JitterError("the reference weight must be finite and not zero")
    share = weight / reference_weight
    return np.maximum(core * (1 - share) + both * share + varactor * (weight ** 2 - weight * reference_weight), 0.0)


def pump_to_time(current_density, gain_a, fref_hz):
    """S_tau at the pfd input of a pump noise current (A^2/Hz).

    The pump turns a time error t into a mean current gain t fref, gain being the charge a
    period per second of error (A), so a noise current i stands for an error i / (gain fref).
    """
    current_density = _array(current_density, "current density")
    if not (gain_a > 0 and fref_hz > 0) or np.any(current_density < 0):
        raise JitterError("the pump gain and fref must be positive and the density not negative")
    return current_density / (gain_a * fref_hz) ** 2


def phase_density(f0_hz, time_density):
    """One-sided phase density (rad^2/Hz) of a carrier at f0 from S_tau."""
    time_density = _array(time_density, "time density")
    if not f0_hz > 0 or np.any(time_density < 0):
        raise JitterError("phase density needs a positive carrier and densities")
    return (2 * np.pi * f0_hz) ** 2 * time_density


def phase_noise_dbc(f0_hz, time_density):
    """Single-sideband phase noise (dBc/Hz) of a carrier at f0 from S_tau."""
    time_density = _array(time_density, "time density")
    if np.any(time_density <= 0) or not f0_hz > 0:
        raise JitterError("phase noise needs a positive carrier and densities")
    return 10 * np.log10(phase_density(f0_hz, time_density) / 2)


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


def reference_shaping(loop):
    """|L/(1+L)|^2, the power transfer from the pfd's input to the output, of open-loop gains L."""
    loop = np.asarray(loop, dtype=complex)
    return np.abs(loop / (1 + loop)) ** 2


def oscillator_shaping(loop):
    """|1/(1+L)|^2, the power transfer from the free-running oscillator to the output."""
    loop = np.asarray(loop, dtype=complex)
    return np.abs(1 / (1 + loop)) ** 2


def loop_shaping(params, fref_hz, gain_a, kvco, frequency_hz, c2=None):
    """|L/(1+L)|^2 for sources at the pfd and |1/(1+L)|^2 for sources in the oscillator, with the pump's
    loop gain gain_a (A)."""
    frequency_hz = _array(frequency_hz, "frequency")
    if np.any(frequency_hz >= 0.5 * fref_hz):
        raise LoopError("loop shaping holds below half the reference only")
    loop = open_loop_gain(params, fref_hz, gain_a, kvco, frequency_hz, c2)
    return reference_shaping(loop), oscillator_shaping(loop)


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


CASE_KEYS = ("band", "fref", "vctrl", "trim", "kvco", "gain", "bandwidth", "margin")
REFERENCES_HZ = (121.9e6, 125e6, 128.1e6)


def _checked_cases(cases):
    cases = list(cases)
    if not cases:
        raise JitterError("no lock cases")
    for case in cases:
        missing = [key for key in CASE_KEYS if key not in case]
        if missing:
            raise JitterError(f"a lock case lacks {', '.join(missing)}")
        values = [float(case[key]) for key in CASE_KEYS]
        if not all(np.isfinite(values)):
            raise JitterError(f"a lock case holds a value that is not finite: {case}")
        if not (case["fref"] > 0 and case["kvco"] > 0 and case["gain"] > 0 and case["bandwidth"] > 0):
            raise JitterError(f"a lock case has no positive fref, Kvco, gain or bandwidth: {case}")
    return cases


def jitter_cases(cases, vlow, vhigh, references=REFERENCES_HZ):
    """The lock cases where jitter is estimated, each once, with the reasons it was picked.

    These are the cases of least and greatest bandwidth and, at each reference, the case nearest
    each vmon trip.  Ties go to the lower band, then the lower vctrl.
    """
    cases = _checked_cases(cases)
    if not vlow < vhigh:
        raise JitterError(f"vmon trips {vlow} and {vhigh} V are not in order")

    def order(case):
        return (case["band"], case["vctrl"], case["fref"])

    picks = [("least bandwidth", min(cases, key=lambda case: (case["bandwidth"], order(case)))),
             ("greatest bandwidth", min(cases, key=lambda case: (-case["bandwidth"], order(case))))]
    for fref in references:
        at = [case for case in cases if abs(case["fref"] - fref) <= 1e-9 * fref]
        if not at:
            raise JitterError(f"no lock case at {fref / 1e6:.1f} MHz")
        for name, trip in (("low", vlow), ("high", vhigh)):
            nearest = min(at, key=lambda case: (abs(case["vctrl"] - trip), order(case)))
            picks.append((f"nearest the {name} trip at {fref / 1e6:.1f} MHz", nearest))

    chosen = []
    for reason, case in picks:
        same = next((entry for entry in chosen if order(entry) == order(case)), None)
        if same is None:
            chosen.append(dict(case, reasons=[reason]))
        elif reason not in same["reasons"]:
            same["reasons"].append(reason)
    return chosen


def oscillator_points(cases, targets):
    """The (band, vctrl) lock point nearest each target vctrl, each once.

    Several bands lock exactly at a trip, at the ends of their lock ranges, and of those the one of
    least bandwidth is taken, since its loop leaves the most oscillator noise in.
    """
    cases = _checked_cases(cases)
    targets = _array(targets, "targets")
    points = []
    for target in targets:
        case = min(cases, key=lambda case: (round(abs(case["vctrl"] - target), 9), case["bandwidth"],
                                            case["band"], case["vctrl"]))
        point = (int(case["band"]), float(case["vctrl"]))
        if point not in points:
            points.append(point)
    return points


def nearest_point(points, vctrl):
    """The (band, vctrl) point of points nearest vctrl, the lower one on a tie."""
    if not points:
        raise JitterError("no oscillator points")
    return min(points, key=lambda point: (round(abs(point[1] - vctrl), 9), point[1], point[0]))


def worst_case(totals):
    """Index of the largest total, the first of equal ones."""
    totals = _array(totals, "totals")
    return int(np.argmax(totals))
