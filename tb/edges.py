"""Clock edges of the plant in simulator steps."""

import math

STEP_S = 1e-15


def steps(time_s):
    """Whole simulator steps nearest to an absolute time."""
    if isinstance(time_s, bool) or not isinstance(time_s, (int, float)) or not math.isfinite(time_s) or time_s < 0:
        raise ValueError(f"time must be a finite, non-negative number of seconds, not {time_s!r}")
    return round(time_s / STEP_S)


def period_start(index, fref_hz):
    """Start of reference period index in steps, rounded from the exact time so that no error builds up."""
    if not isinstance(index, int) or index < 0:
        raise ValueError(f"period index must be a non-negative integer, not {index!r}")
    if not isinstance(fref_hz, (int, float)) or not math.isfinite(fref_hz) or fref_hz <= 0:
        raise ValueError(f"reference frequency must be positive, not {fref_hz!r}")
    return round(index / (fref_hz * STEP_S))


def divide_by_two(edges_s, start_s, level):
    """Level changes of fb2 = fb / 2 for fb rising edges at start_s + each edge time.

    fb2 toggles on every fb rising edge, so it rises on every second one.  Returns the
    changes as (step, new level) and the level after the last of them.
    """
    if level not in (0, 1):
        raise ValueError(f"fb2 level must be 0 or 1, not {level!r}")
    changes = []
    last = -1.0
    for edge in edges_s:
        if isinstance(edge, bool) or not isinstance(edge, (int, float)) or not math.isfinite(edge):
            raise ValueError(f"fb edge time {edge!r} is not a number")
        if edge < 0 or edge <= last:
            raise ValueError("fb edge times must be non-negative and increasing")
        last = edge
        level ^= 1
        changes.append((steps(start_s + edge), level))
    return changes, level


def thermometer_count(bits):
    """Band code from therm[14:0] given MSB first, which must be a thermometer code."""
    if len(bits) != 15 or set(bits) - set("01"):
        raise ValueError(f"therm is {bits!r}, not 15 known bits")
    ones = bits.count("1")
    if bits != "0" * (15 - ones) + "1" * ones:
        raise ValueError(f"therm {bits} is not a thermometer code")
    return ones
