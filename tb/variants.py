"""Loop parameter sets moved so that a case meets the bank where it needs to."""

from model.params import LoopParams

LAST_BAND = 15


def hold_hz(params, band):
    return params.frequency(band, params.vdd / 2)


def step_hz(params, band):
    """Distance between the hold points of band and its neighbour towards the middle of the bank."""
    other = band + 1 if band < LAST_BAND else band - 1
    return abs(hold_hz(params, band) - hold_hz(params, other))


def moved(params, offset_hz, bands=None, note=""):
    """Copy of params with the tuning curves of bands (every band by default) moved by offset_hz."""
    data = params.to_dict()
    chosen = set(params.bands if bands is None else bands)
    data["band_hz"] = {key: [value + offset_hz * (int(key) in chosen) for value in values]
                       for key, values in data["band_hz"].items()}
    data["source"] = f"{params.source}, {note or f'moved {offset_hz / 1e6:+.1f} MHz'}"
    return LoopParams.from_dict(data)


def outward(band):
    """+1 when frequencies beyond band lie above it (band 0), -1 below it (band 15)."""
    if band not in (0, LAST_BAND):
        raise ValueError(f"band {band} is not an end of the bank")
    return 1 if band == 0 else -1


def end_reach(params, fref_hz, band, steps):
    """Target steps beyond the hold point of an end band, outwards, so that only that band reaches."""
    sign = outward(band)
    target = params.ratio * fref_hz
    offset = target - sign * steps * step_hz(params, band) - hold_hz(params, band)
    return moved(params, offset, note=f"target {steps} steps beyond the hold point of band {band}")


def beyond_reach(params, fref_hz, band, steps):
    """Target steps past the reach of an end band at its vmon trip, outwards."""
    sign = outward(band)
    trip = params.vhigh_v if sign > 0 else params.vlow_v
    target = params.ratio * fref_hz
    offset = target - sign * steps * step_hz(params, band) - params.frequency(band, trip)
    return moved(params, offset, note=f"target {steps} steps past the reach of band {band}")


def placed_below(params, fref_hz, band, steps):
    """Target steps below the hold point of band, with every lower band moved a further step down.

    The search keeps a band whose count is at least M - 1, so with even steps it never leaves
    the target more than about half a step below the chosen hold point.  Moving the lower bands
    away makes the search keep band itself with the target the full distance below it.
    """
    step = step_hz(params, band)
    offset = params.ratio * fref_hz + steps * step - hold_hz(params, band)
    placed = moved(params, offset, note=f"target {steps} steps below the hold point of band {band}")
    return moved(placed, -step, bands=range(band + 1, LAST_BAND + 1), note="lower bands a step further down")


def search_band(params, fref_hz):
    """The highest code whose hold point is at or above the target, or code 0 when none is, short of the last band."""
    target = params.ratio * fref_hz
    above = [band for band in params.bands if hold_hz(params, band) >= target]
    return min(max(above, default=0), LAST_BAND - 1)


def past_low_rail(params, fref_hz, band, past, below):
    """Target past steps beyond the reach of band at 0 V, and band + 1 holding below steps under it.

    The search keeps band, the loop drives vctrl to the low rail, and the first verdict moves to
    band + 1.  Every code above band is moved down together, so that the search passes them over.
    """
    if not 0 <= band < LAST_BAND:
        raise ValueError(f"band {band} has no next higher code")
    step = step_hz(params, band)
    target = params.ratio * fref_hz
    offset = target + past * step - params.frequency(band, 0.0)
    placed = moved(params, offset, note=f"target {past} steps past the reach of band {band} at 0 V")
    drop = target - below * step - hold_hz(placed, band + 1)
    return moved(placed, drop, bands=range(band + 1, LAST_BAND + 1), note=f"band {band + 1} holds {below} steps below the target")


def past_high_rail(params, fref_hz, band, past, above):
    """Target past steps beyond the reach of band at vdd, and band - 1 holding above steps over it."""
    if not 0 < band <= LAST_BAND:
        raise ValueError(f"band {band} has no next lower code")
    step = step_hz(params, band)
    target = params.ratio * fref_hz
    offset = target - past * step - params.frequency(band, params.vdd)
    placed = moved(params, offset, note=f"target {past} steps past the reach of band {band} at vdd")
    rise = target + above * step - hold_hz(placed, band - 1)
    return moved(placed, rise, bands=range(band), note=f"band {band - 1} holds {above} steps above the target")
