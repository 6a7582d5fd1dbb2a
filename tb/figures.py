"""Figures taken from the logic's simulations."""

import math

KNOWN = set("01")


def unknown_outputs(values):
    """Names of the outputs with any bit that is not 0 or 1, from their binary strings."""
    if not isinstance(values, dict) or not values:
        raise ValueError("no output values to check")
    unknown = []
    for name, bits in values.items():
        if not isinstance(bits, str) or not bits:
            raise ValueError(f"output {name!r} has no value")
        if set(bits) - KNOWN:
            unknown.append(name)
    return sorted(unknown)


def _trace(times, flags):
    if len(times) != len(flags) or len(times) < 2:
        raise ValueError("a flag trace needs two or more samples, as many times as flags")
    for time in times:
        if isinstance(time, bool) or not isinstance(time, (int, float)) or not math.isfinite(time):
            raise ValueError(f"sample time {time!r} is not a number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("sample times must increase")
    for flag in flags:
        if flag not in (0, 1):
            raise ValueError(f"flag sample {flag!r} is not 0 or 1")


def lock_rise(times, flags):
    """Time of the rise of the lock flag after which it stays set to the end of the trace."""
    _trace(times, flags)
    if not flags[-1]:
        raise ValueError("the lock flag is clear at the end of the trace")
    index = len(flags) - 1
    while index > 0 and flags[index - 1]:
        index -= 1
    if index == 0:
        raise ValueError("the lock flag is set from the first sample, so no rise was seen")
    return times[index]


def lock_time(times, flags, start):
    """Seconds from start to the lock flag's final rise."""
    rise = lock_rise(times, flags)
    if rise < start:
        raise ValueError("the lock flag rose before the start")
    return rise - start


def held(times, flags):
    """Seconds the lock flag has stayed set at the end of the trace."""
    return times[-1] - lock_rise(times, flags)


def settling(times, errors, start, tolerance=50e-12):
    """Seconds from start to the sample after which every phase error stays within tolerance."""
    if len(times) != len(errors) or not times:
        raise ValueError("a phase error trace needs as many times as errors, and at least one")
    for value in list(times) + list(errors) + [start, tolerance]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("sample times must increase")
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    if abs(errors[-1]) > tolerance:
        raise ValueError(f"the phase error ends at {errors[-1] * 1e12:.1f} ps, outside {tolerance * 1e12:.0f} ps")
    index = len(errors) - 1
    while index > 0 and abs(errors[index - 1]) <= tolerance and times[index - 1] >= start:
        index -= 1
    if times[index] < start:
        raise ValueError("no sample at or after the start")
    return times[index] - start


def worst(cases):
    """(case, seconds) of the latest lock, the later of flag and settling in each case."""
    if not isinstance(cases, dict) or not cases:
        raise ValueError("no lock times to compare")
    later = {}
    for case, times in cases.items():
        if not isinstance(times, (tuple, list)) or len(times) != 2:
            raise ValueError(f"{case} needs a flag time and a settling time")
        for value in times:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ValueError(f"{case} has a lock time of {value!r}")
        later[case] = max(times)
    case = max(later, key=lambda name: (later[name], name))
    return case, later[case]
