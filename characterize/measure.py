"""Figures from sampled waveforms: crossings, delay, slew, charge and the slowest side state."""

import numpy as np

from .errors import CharacteriseError


def crossings(time, volts, level, rising):
    """Times at which volts crosses level in the given direction."""
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def window(time, start, end):
    """The index range of the samples in [start, end]."""
    return slice(int(np.searchsorted(time, start)), int(np.searchsorted(time, end, side="right")))


def edge(time, volts, start, end, rails, rising, thresholds, derate=1.0):
    """(time of the last crossing of the output threshold, slew) of an output edge in [start, end].

    thresholds: (slew_lower, output, slew_upper) as shares of the swing from the rising edge's view;
    a falling edge uses 1 - share, so that slew_lower is its far end, as Liberty defines it."""
    part = window(time, start, end)
    low, high = rails
    marks = [low + (high - low) * (share if rising else 1 - share) for share in thresholds]
    found = [crossings(time[part], volts[part], mark, rising) for mark in marks]
    if any(len(times) == 0 for times in found):
        return None
    lower, middle, upper = (times[-1] for times in found)
    return float(middle), float(abs(upper - lower)) / derate


def charge(time, amperes, start, end):
    """What a source delivered in [start, end], less its standing current at end (ngspice's sign:
    a source that delivers current has a negative branch current)."""
    part = window(time, start, end)
    t, i = time[part], -amperes[part]
    if len(t) < 2:
        raise CharacteriseError(f"no time points between {start:.4g} s and {end:.4g} s")
    standing = float(np.interp(end, time, -amperes))
    return float(np.trapezoid(i - standing, t))


def slowest(values):
    """(key, value) of the largest value of {side state: value}; a missing value (None) fails,
    since the slowest state cannot be told without it."""
    if not values:
        raise CharacteriseError("no side state was measured")
    missing = [key for key, value in values.items() if value is None or not np.isfinite(value)]
    if missing:
        raise CharacteriseError(f"no value was measured for {missing[0]}")
    key = max(values, key=lambda key: values[key])
    return key, values[key]
