"""Trip points of the vmon and vnear window comparators from a dc sweep of vctrl."""

import numpy as np

from measure import MeasureError, paired, trip_point, worst

# edge of each output as vctrl rises
EDGES = {"vlow": "fall", "vnear_low": "fall", "vnear_high": "rise", "vhigh": "rise"}


def trips(sweep, outputs, level):
    """vctrl (V) at which each of the four outputs crosses level on its own edge, from one sweep.

    The sweep may run up or down; every output must cross exactly once.
    """
    missing = sorted(set(EDGES) - set(outputs))
    if missing:
        raise MeasureError("no output " + " ".join(missing))
    sweep = np.asarray(sweep, dtype=float)
    found = {}
    for name, edge in EDGES.items():
        values, output = paired(sweep, outputs[name], 3, f"sweep and {name}")
        if values[0] > values[-1]:
            values, output = values[::-1], output[::-1]
        found[name] = trip_point(values, output, level, edge)
    return found


def separations(found):
    """Distance of each inner trip inside its outer one (V): low side, high side.

    An inner trip outside the outer one gives a negative distance.
    """
    missing = sorted(set(EDGES) - set(found))
    if missing:
        raise MeasureError("no trip " + " ".join(missing))
    values = {name: float(found[name]) for name in EDGES}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError("a trip is not finite")
    return values["vnear_low"] - values["vlow"], values["vhigh"] - values["vnear_high"]


def hysteresis(rising, falling):
    """Largest difference between the trips of a falling and a rising sweep (V), sign kept."""
    missing = sorted(set(EDGES) - (set(rising) & set(falling)))
    if missing:
        raise MeasureError("no trip " + " ".join(missing))
    return float(worst([falling[name] - rising[name] for name in EDGES]))


def value_at(sweep, value, point):
    """value interpolated at point of a monotonic sweep inside its range."""
    sweep, value = paired(sweep, value, 2, "sweep and value")
    if sweep[0] > sweep[-1]:
        sweep, value = sweep[::-1], value[::-1]
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("sweep is not monotonic")
    if not sweep[0] <= point <= sweep[-1]:
        raise MeasureError(f"{point} is outside the sweep {sweep[0]} to {sweep[-1]}")
    return float(np.interp(point, sweep, value))
