"""Loop parameters fitted to the block benches at one corner."""

import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator


class ParamsError(ValueError):
    pass


TRIM_CODES = 16


@dataclass
class LoopParams:
    """Everything the loop model needs from the blocks at one corner.

    band_hz maps a band code (an int here, a string in the JSON file) to the oscillator
    frequency at each vctrl_v point.  mismatch is (down - up) / mean pump current.  c2_f
    holds the plate and every load on vctrl.  delay_s is the divider and pfd delay that
    the feedback edge sees, overlap_s the time both pump sources conduct after a reset.

    gain_a is the pump's small-signal charge a second of phase error at its lock offset
    (gain_offset_s), one row for each gain_vctrl_v point and one column for each gain_trim
    code, and gain_runs names the block run of each entry.  netlist_sha256 is the hash of
    the netlists that the fit came from (model.netlists.digest).
    """

    corner: str
    source: str
    vdd: float
    vctrl_v: list
    band_hz: dict
    icp_a: list
    mismatch: float
    r_ohm: float
    c1_f: float
    c2_f: float
    vlow_v: float
    vhigh_v: float
    delay_s: float
    overlap_s: float
    hold_tau_s: float
    ratio: int = 32
    c2_vctrl_v: list = field(default_factory=list)
    c2_by_vctrl_f: list = field(default_factory=list)
    vnear_low_v: float = None
    vnear_high_v: float = None
    gain_vctrl_v: list = field(default_factory=list)
    gain_trim: list = field(default_factory=list)
    gain_a: list = field(default_factory=list)
    gain_offset_s: list = field(default_factory=list)
    gain_runs: list = field(default_factory=list)
    netlist_sha256: str = ""
    _curves: dict = field(default=None, init=False, repr=False, compare=False)
    _gains: dict = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.validate()

    def validate(self):
        for name in ("vdd", "mismatch", "r_ohm", "c1_f", "c2_f", "vlow_v", "vhigh_v",
                     "delay_s", "overlap_s", "hold_tau_s"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ParamsError(f"{name} must be a finite number, not {value!r}")
        for name in ("vdd", "r_ohm", "c1_f", "c2_f", "hold_tau_s"):
            if getattr(self, name) <= 0:
                raise ParamsError(f"{name} must be positive")
        if self.delay_s < 0 or self.overlap_s < 0:
            raise ParamsError("delay_s and overlap_s must not be negative")
        if not self.vlow_v < self.vhigh_v:
            raise ParamsError("vlow_v must lie below vhigh_v")
        if int(self.ratio) != self.ratio or self.ratio < 1:
            raise ParamsError("ratio must be a positive whole number")
        self.ratio = int(self.ratio)

        grid = np.asarray(self.vctrl_v, dtype=float)
        if grid.ndim != 1 or grid.size < 2 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
            raise ParamsError("vctrl_v must be an increasing list of two or more voltages")
        self.vctrl_v = [float(value) for value in grid]

        if (self.vnear_low_v is None) != (self.vnear_high_v is None):
            raise ParamsError("vnear_low_v and vnear_high_v come together")
        if self.vnear_low_v is not None:
            for name in ("vnear_low_v", "vnear_high_v"):
                value = getattr(self, name)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                    raise ParamsError(f"{name} must be a finite number, not {value!r}")
            if not self.vlow_v < self.vnear_low_v < self.vnear_high_v < self.vhigh_v:
                raise ParamsError("the vnear trips must lie inside the vmon window, low below high")

        points = np.asarray(self.c2_vctrl_v, dtype=float)
        values = np.asarray(self.c2_by_vctrl_f, dtype=float)
        if points.shape != values.shape or points.ndim != 1 or (points.size and (
                not np.all(np.isfinite(points)) or not np.all(np.isfinite(values)) or np.any(values <= 0)
                or np.any(np.diff(points) <= 0))):
            raise ParamsError("c2_vctrl_v must increase and match c2_by_vctrl_f, both finite and positive")
        self.c2_vctrl_v = [float(value) for value in points]
        self.c2_by_vctrl_f = [float(value) for value in values]

        currents = np.asarray(self.icp_a, dtype=float)
        if currents.shape != (TRIM_CODES,) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
            raise ParamsError(f"icp_a must hold {TRIM_CODES} positive currents")
        self.icp_a = [float(value) for value in currents]

        if not isinstance(self.band_hz, dict) or not self.band_hz:
            raise ParamsError("band_hz must map at least one band to its tuning curve")
        bands = {}
        for key, values in self.band_hz.items():
            try:
                band = int(key)
            except (TypeError, ValueError):
                raise ParamsError(f"band key {key!r} is not a band code") from None
            values = np.asarray(values, dtype=float)
            if values.shape != grid.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ParamsError(f"band {band} needs {grid.size} positive frequencies")
            bands[band] = [float(value) for value in values]
        self.band_hz = dict(sorted(bands.items()))
        self._validate_gain()
        if not isinstance(self.netlist_sha256, str) or (
                self.netlist_sha256 and not re.fullmatch(r"[0-9a-f]{64}", self.netlist_sha256)):
            raise ParamsError("netlist_sha256 must be empty or 64 hex digits")
        self._curves = {}
        self._gains = {}

    def _validate_gain(self):
        points = np.asarray(self.gain_vctrl_v, dtype=float)
        if points.size == 0 and not (self.gain_trim or self.gain_a or self.gain_offset_s or self.gain_runs):
            self.gain_vctrl_v = []
            return
        if points.ndim != 1 or not np.all(np.isfinite(points)) or np.any(np.diff(points) <= 0):
            raise ParamsError("gain_vctrl_v must be an increasing list of voltages")
        codes = self.gain_trim
        if (not isinstance(codes, list) or not codes
                or any(isinstance(code, bool) or not isinstance(code, int) for code in codes)
                or any(not 0 <= code < TRIM_CODES for code in codes) or codes != sorted(set(codes))):
            raise ParamsError(f"gain_trim must be increasing trim codes in 0..{TRIM_CODES - 1}")
        shape = (points.size, len(codes))
        for name in ("gain_a", "gain_offset_s"):
            try:
                values = np.asarray(getattr(self, name), dtype=float)
            except (TypeError, ValueError):
                raise ParamsError(f"{name} must be a table of numbers") from None
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise ParamsError(f"{name} must hold {shape[0]} rows of {shape[1]} finite values")
            setattr(self, name, [[float(value) for value in row] for row in values])
        if np.any(np.asarray(self.gain_a) <= 0):
            raise ParamsError("gain_a must be positive")
        runs = self.gain_runs
        if (not isinstance(runs, list) or len(runs) != shape[0]
                or any(not isinstance(row, list) or len(row) != shape[1] for row in runs)
                or any(not isinstance(name, str) or not name for row in runs for name in row)):
            raise ParamsError(f"gain_runs must hold {shape[0]} rows of {shape[1]} run names")
        self.gain_vctrl_v = [float(value) for value in points]

    def _curve(self, band):
        """The curve of band, its slope and both end points, built once."""
        band = int(band)
        if band not in self.band_hz:
            raise ParamsError(f"band {band} has no tuning curve")
        if band not in self._curves:
            curve = PchipInterpolator(self.vctrl_v, self.band_hz[band], extrapolate=False)
            slope = curve.derivative()
            low, high = self.vctrl_v[0], self.vctrl_v[-1]
            self._curves[band] = (curve, slope, low, high, float(curve(low)), float(curve(high)),
                                  float(slope(low)), float(slope(high)))
        return self._curves[band]

    def frequency(self, band, vctrl):
        """Oscillator frequency in Hz, smooth inside the grid and straight beyond its ends."""
        curve, _, low, high, f_low, f_high, k_low, k_high = self._curve(band)
        vctrl = np.asarray(vctrl, dtype=float)
        result = curve(np.clip(vctrl, low, high))
        result = np.where(vctrl < low, f_low + k_low * (vctrl - low), result)
        result = np.where(vctrl > high, f_high + k_high * (vctrl - high), result)
        return float(result) if result.ndim == 0 else result

    def kvco(self, band, vctrl):
        """Oscillator gain in Hz/V, held at its end values beyond the grid."""
        _, slope, low, high = self._curve(band)[:4]
        result = slope(np.clip(np.asarray(vctrl, dtype=float), low, high))
        return float(result) if result.ndim == 0 else result

    def gain(self, trim, vctrl):
        """Pump charge gain (A) at trim and vctrl.

        Linear in vctrl between the gain points and held beyond them.  Between the two measured codes
        that bracket trim it is linear in the codes' static currents, and beyond them it follows the
        static current from the nearest measured code.
        """
        if not self.gain_vctrl_v:
            raise ParamsError("no charge gain table in the loop parameters")
        trim = int(trim)
        if not 0 <= trim < TRIM_CODES:
            raise ParamsError(f"trim {trim} is not a code")
        if trim not in self._gains:
            codes = self.gain_trim
            table = np.asarray(self.gain_a)
            current = self.icp_a[trim]
            if trim <= codes[0] or len(codes) == 1:
                nearest = 0 if trim <= codes[0] else len(codes) - 1
                column = table[:, nearest] * current / self.icp_a[codes[nearest]]
            elif trim >= codes[-1]:
                column = table[:, -1] * current / self.icp_a[codes[-1]]
            else:
                upper = int(np.searchsorted(codes, trim))
                lower = upper - 1
                low, high = self.icp_a[codes[lower]], self.icp_a[codes[upper]]
                weight = (current - low) / (high - low)
                column = (1 - weight) * table[:, lower] + weight * table[:, upper]
            self._gains[trim] = (np.asarray(self.gain_vctrl_v), column)
        points, column = self._gains[trim]
        result = np.interp(vctrl, points, column)
        return float(result) if np.ndim(result) == 0 else result

    def c2_at(self, vctrl):
        """c2 with the vctrl load at vctrl, held at the end values beyond the measured points."""
        if not self.c2_vctrl_v:
            return self.c2_f
        return float(np.interp(vctrl, self.c2_vctrl_v, self.c2_by_vctrl_f))

    def lock_vctrl(self, band, frequency):
        """vctrl at which band runs at frequency, or None when the curve never reaches it."""
        grid = np.asarray(self.vctrl_v)
        values = np.asarray(self.band_hz[int(band)]) - frequency
        # fine grid first because the curve need not be monotonic at its ends
        fine = np.linspace(grid[0], grid[-1], 40 * grid.size)
        offset = self.frequency(band, fine) - frequency
        change = np.nonzero(np.sign(offset[1:]) != np.sign(offset[:-1]))[0]
        if change.size == 0:
            if values[0] * values[-1] > 0:
                return None
            return float(grid[0] if values[0] == 0 else grid[-1])
        index = change[0]
        low, high = fine[index], fine[index + 1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if np.sign(self.frequency(band, middle) - frequency) == np.sign(offset[index]):
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    @property
    def bands(self):
        return list(self.band_hz)

    def to_dict(self):
        data = asdict(self)
        data.pop("_curves")
        data.pop("_gains")
        data["band_hz"] = {str(band): values for band, values in self.band_hz.items()}
        return data

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParamsError("loop parameters must be a JSON object")
        names = [name for name in cls.__dataclass_fields__ if not name.startswith("_")]
        optional = ("c2_vctrl_v", "c2_by_vctrl_f", "vnear_low_v", "vnear_high_v", "netlist_sha256")
        missing = [name for name in names if name not in data and name not in optional]
        unknown = [name for name in data if name not in names]
        if missing or unknown:
            raise ParamsError(f"loop parameters missing {missing}, unknown {unknown}")
        return cls(**{name: data[name] for name in names if name in data})

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParamsError(f"cannot read loop parameters from {path}: {error}") from None
        return cls.from_dict(data)

    @classmethod
    def plan(cls):
        """The plan's first cut at tt, for tests and first runs, not a measurement.

        Band centres at vdd/2 run from 4.35 GHz (code 0) down to 3.70 GHz (code 15), each
        band straight at 130 MHz/V.  The pump gives 430 uA at trim 8 in 5% steps, and its charge
        gain is taken as the static current, marked as the plan's value in gain_runs.
        """
        vdd = 1.8
        grid = [round(0.1 * index, 3) for index in range(19)]
        centres = np.linspace(4.35e9, 3.70e9, 16)
        bands = {band: [float(centre + 130e6 * (v - vdd / 2)) for v in grid]
                 for band, centre in enumerate(centres)}
        currents = [430e-6 * (1 + 0.05 * (code - 8)) for code in range(TRIM_CODES)]
        return cls(corner="tt", source="plan first cut", vdd=vdd, vctrl_v=grid, band_hz=bands,
                   icp_a=currents, mismatch=0.0, r_ohm=10e3, c1_f=30e-12, c2_f=1.15e-12,
                   vlow_v=0.35, vhigh_v=vdd - 0.35, delay_s=0.7e-9, overlap_s=0.15e-9,
                   hold_tau_s=0.3e-6, ratio=32, gain_vctrl_v=[vdd / 2], gain_trim=[0, TRIM_CODES - 1],
                   gain_a=[[currents[0], currents[-1]]], gain_offset_s=[[0.0, 0.0]],
                   gain_runs=[["plan, static current", "plan, static current"]])
