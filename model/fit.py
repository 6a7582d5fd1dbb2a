"""Fits of the measured blocks into the loop model."""

import numpy as np

from model.params import ParamsError


def bank_fit(bands, curves, levels, count):
    """Tuning curves of every band (dict code -> array at levels) from two or more measured bands.

    The bank's elements are equal, so 1/f^2 at mid vctrl is straight in the band code.  A
    varactor swing moves a band by an amount that scales as f^3, so each band takes the measured
    shape, normalised by f^3 and interpolated in band code between the outermost measured bands.
    """
    bands = np.asarray(bands, dtype=float)
    curves = np.asarray(curves, dtype=float)
    if bands.ndim != 1 or bands.size < 2 or np.any(np.diff(bands) <= 0):
        raise ParamsError("the bank fit needs two or more increasing band codes")
    if curves.shape != (bands.size, len(levels)) or not np.all(np.isfinite(curves)) or np.any(curves <= 0):
        raise ParamsError("each measured band needs a positive frequency at every level")
    middle = len(levels) // 2
    centres = curves[:, middle]
    slope, intercept = np.polyfit(bands, centres ** -2.0, 1)
    if slope <= 0:
        raise ParamsError("a larger band code must run slower")
    shapes = (curves - centres[:, None]) / centres[:, None] ** 3
    result = {}
    for band in range(count):
        inverse = intercept + slope * band
        if inverse <= 0:
            raise ParamsError(f"the bank fit has no frequency for band {band}")
        centre = inverse ** -0.5
        weight = np.clip((band - bands[0]) / (bands[-1] - bands[0]), 0.0, 1.0)
        result[band] = centre + centre ** 3 * ((1 - weight) * shapes[0] + weight * shapes[-1])
    return result
