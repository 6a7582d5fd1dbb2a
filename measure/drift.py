"""Band choice at one die temperature and the tuning reach that is left at another, with the codes frozen."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError, paired

# band search: fb2 counted over this many ref2 cycles, a bit kept at a count of one less or more
SEARCH_CYCLES = 192
LAST_BAND = 15
VERDICTS = 8


@dataclass
class Tuning:
    """Tuning curves of some bands at one temperature, with that temperature's window.

    curves maps band to (vctrl levels, frequencies); inner_low_v and inner_high_v are the vnear trips,
    low_v and high_v the vmon window edges that lock must stay inside.
    """
    curves: dict
    hold_v: float
    inner_low_v: float
    inner_high_v: float
    low_v: float
    high_v: float

    def __post_init__(self):
        points = [self.low_v, self.inner_low_v, self.hold_v, self.inner_high_v, self.high_v]
        if not all(np.isfinite(point) for point in points) or np.any(np.diff(points) <= 0):
            raise MeasureError("window must run low, inner low, hold, inner high, high")
        if not self.curves:
            raise MeasureError("no tuning curves")
        bands = sorted(self.curves)
        if bands[0] < 0 or bands[-1] > LAST_BAND or bands != list(range(bands[0], bands[-1] + 1)):
            raise MeasureError(f"bands {bands} are not one run of codes 0 to {LAST_BAND}")
        checked = {}
        for band, (vctrl, freq) in self.curves.items():
            vctrl, freq = paired(vctrl, freq, 1, f"band {band} vctrl and freq")
            order = np.argsort(vctrl)
            vctrl, freq = vctrl[order], freq[order]
            if np.any(np.diff(vctrl) <= 0) or np.any(freq <= 0):
                raise MeasureError(f"band {band}: vctrl levels repeat or a frequency is not positive")
            checked[band] = (vctrl, freq)
        self.curves = checked
        holds = [self.at(band, self.hold_v) for band in bands]
        if np.any(np.diff(holds) >= 0):
            raise MeasureError("hold-point frequency does not fall with the band code")

    def at(self, band, v):
        """Frequency of band at vctrl v, interpolated between measured levels only."""
        if band not in self.curves:
            raise MeasureError(f"band {band} was not measured")
        vctrl, freq = self.curves[band]
        if v < vctrl[0] - 1e-9 or v > vctrl[-1] + 1e-9:
            raise MeasureError(f"band {band}: vctrl {v:.3f} V lies outside the levels {vctrl[0]:.3f} to {vctrl[-1]:.3f} V")
        return float(np.interp(v, vctrl, freq))

    def step(self, band):
        """Local band step at the hold point, the mean spacing to the measured neighbours."""
        neighbours = [other for other in (band - 1, band + 1) if 0 <= other <= LAST_BAND]
        missing = [other for other in neighbours if other not in self.curves]
        if missing:
            raise MeasureError(f"band {band}: neighbour {missing[0]} was not measured")
        spacing = [abs(self.at(other, self.hold_v) - self.at(band, self.hold_v)) for other in neighbours]
        return float(np.mean(spacing))


def _target(target):
    target = float(target)
    if not (np.isfinite(target) and target > 0):
        raise MeasureError("target frequency must be positive")
    return target


def search_results(tuning, target, cycles=SEARCH_CYCLES):
    """Every band that the binary search can end on for target (Hz), with vctrl held at the hold point.

    The count over cycles ref2 cycles is M f / target rounded either way, and a bit is kept at M - 1
    or more. A search ends on band n only if trial n could be kept and trial n + 1 could be dropped.
    """
    target = _target(target)
    could_keep = target * (cycles - 2) / cycles
    could_drop = target * (cycles - 1) / cycles
    first, last = min(tuning.curves), max(tuning.curves)

    def hold(band):
        return tuning.at(band, tuning.hold_v)

    if first > 0 and hold(first) < could_drop:
        raise MeasureError(f"band {first - 1} can end the search for {target / 1e9:.4f} GHz and was not measured")
    if last < LAST_BAND and hold(last) > could_keep:
        raise MeasureError(f"band {last} can end the search for {target / 1e9:.4f} GHz and band {last + 1} "
                           "was not measured")
    found = []
    for band in range(first, last + 1):
        kept = band == 0 or hold(band) > could_keep
        if kept and (band == LAST_BAND or hold(band + 1) < could_drop):
            found.append(band)
    if not found:
        raise MeasureError(f"no band ends the search for {target / 1e9:.4f} GHz")
    return found


def verdict_band(tuning, band, target, verdicts=VERDICTS):
    """Band that the lock verdicts settle on from the search's band, or MeasureError if none locks.

    A verdict moves one code towards the side where vctrl leaves the inner window, the next higher code
    when vctrl would sit below it. At either end of the bank only the outer window fails the search.
    """
    target = _target(target)
    for _ in range(verdicts):
        if tuning.at(band, tuning.inner_low_v) <= target <= tuning.at(band, tuning.inner_high_v):
            return band
        move = 1 if target < tuning.at(band, tuning.inner_low_v) else -1
        if not 0 <= band + move <= LAST_BAND:
            if tuning.at(band, tuning.low_v) <= target <= tuning.at(band, tuning.high_v):
                return band
            raise MeasureError(f"search fails for {target / 1e9:.4f} GHz at band {band}")
        band += move
    raise MeasureError(f"no lock for {target / 1e9:.4f} GHz after {verdicts} verdicts")


def locked_bands(tuning, target):
    """Every band that the search and the verdicts can lock target to, in order."""
    return sorted({verdict_band(tuning, band, target) for band in search_results(tuning, target)})


def reach_left(tuning, band, target):
    """Reach below and above target (band steps) inside the window edges, for band at this temperature."""
    target = _target(target)
    step = tuning.step(band)
    return ((target - tuning.at(band, tuning.low_v)) / step,
            (tuning.at(band, tuning.high_v) - target) / step)


def frozen_reach(calibrated, held, target):
    """Reach left (below, above) at the held temperature by band, for the bands locked at the calibrated one."""
    return {band: reach_left(held, band, target) for band in locked_bands(calibrated, target)}


def least_reach(cases):
    """The case of least reach left, as (key, band, steps); cases maps a key to frozen_reach's result."""
    found = [(min(below, above), key, band)
             for key, by_band in cases.items() for band, (below, above) in by_band.items()]
    if not found:
        raise MeasureError("no cases to pick a least reach from")
    steps = [value for value, _, _ in found]
    if not np.all(np.isfinite(steps)):
        raise MeasureError("a reach is not finite")
    steps, key, band = min(found, key=lambda case: case[0])
    return key, band, float(steps)


def hold_shift(cold, hot):
    """Hot minus cold hold-point frequency in cold band steps, for every band measured at both with its neighbours."""
    def inner(tuning):
        return {band for band in tuning.curves
                if all(other in tuning.curves for other in (band - 1, band + 1) if 0 <= other <= LAST_BAND)}

    shared = sorted(inner(cold) & set(hot.curves))
    if not shared:
        raise MeasureError("no band measured at both temperatures with its neighbours")
    return {band: (hot.at(band, hot.hold_v) - cold.at(band, cold.hold_v)) / cold.step(band)
            for band in shared}
