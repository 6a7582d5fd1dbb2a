"""Inner window of the plant, from the vmon and vnear trips that the window bench printed."""

import json
import math
from pathlib import Path

TRIPS_PATH = Path(__file__).resolve().parent.parent / "tests" / "cases" / "window_trips.json"

# in the order vctrl meets them as it rises
NAMES = ("vmon_low_v", "vnear_low_v", "vnear_high_v", "vmon_high_v")

# the window bench prints four significant digits
AGREEMENT_V = 2e-3


class TripsError(ValueError):
    pass


def load(path=TRIPS_PATH):
    """{corner: {trip name: vctrl in V}} and the run that made them."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TripsError(f"cannot read window trips from {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("run"), str) or not data["run"].strip():
        raise TripsError(f"{path} does not name the run of its trips")
    corners = data.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise TripsError(f"{path} holds no corner")

    found = {}
    for corner, trips in corners.items():
        if not isinstance(trips, dict) or set(trips) != set(NAMES):
            raise TripsError(f"corner {corner} needs exactly the trips {', '.join(NAMES)}")
        values = [trips[name] for name in NAMES]
        for name, value in zip(NAMES, values):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TripsError(f"{name} at {corner} is not a voltage: {value!r}")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise TripsError(f"trips at {corner} are not in rising order")
        found[corner] = dict(zip(NAMES, map(float, values)))
    return found, data["run"]


def separations(trips):
    """Distance of each vnear trip inside its vmon trip (V): low side, high side."""
    return trips["vnear_low_v"] - trips["vmon_low_v"], trips["vmon_high_v"] - trips["vnear_high_v"]


def inner_window(params, corners):
    """vctrl (V) below which vnear_low and above which vnear_high are set.

    A fitted set carries the vnear trips that the model bench swept at its corner, and those are
    used.  Otherwise the window bench's separations at the set's corner are taken inside the set's
    own vmon trips, so a set with ideal trips (the plan's) keeps the measured inner distances.
    """
    if params.vnear_low_v is not None:
        return params.vnear_low_v, params.vnear_high_v
    if not corners or params.corner not in corners:
        raise TripsError(f"no window trips at corner {params.corner!r}")
    low, high = separations(corners[params.corner])
    return params.vlow_v + low, params.vhigh_v - high


def disagreement(params, corners):
    """Largest distance (V) between a fitted set's vmon and vnear trips and the window bench's at its corner."""
    if params.corner not in corners:
        raise TripsError(f"no window trips at corner {params.corner!r}")
    trips = corners[params.corner]
    pairs = [(params.vlow_v, trips["vmon_low_v"]), (params.vhigh_v, trips["vmon_high_v"])]
    if params.vnear_low_v is not None:
        pairs += [(params.vnear_low_v, trips["vnear_low_v"]), (params.vnear_high_v, trips["vnear_high_v"])]
    return max(abs(own - measured) for own, measured in pairs)
