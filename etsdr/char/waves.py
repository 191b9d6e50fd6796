# Waveform arithmetic
import numpy as np


class WaveError(ValueError):
    """A waveform that does not hold the expected edge."""


def crossing(time, value, level, rising, after=None, before=None):
    """First time after `after` at which the waveform crosses `level` in the given sense."""
    time = np.asarray(time)
    value = np.asarray(value)
    above = value >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    for k in edges:
        t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is not None and at < after:
            continue
        if before is not None and at > before:
            return None
        return at
    return None


def edge(time, value, vdd, rising, after, before=None, low=0.2, high=0.8):
    """(50% time, 20-80% transition) of the first edge after `after`; fails without one."""
    middle = crossing(time, value, 0.5 * vdd, rising, after, before)
    if middle is None:
        sense = "rise" if rising else "fall"
        raise WaveError(f"no {sense} through {0.5 * vdd:.3g} V after {after * 1e9:.3f} ns")
    first, last = (low, high) if rising else (high, low)

    # search the slew points around the 50% crossing, so an earlier glitch is not taken
    start = latest_crossing(time, value, first * vdd, rising, middle)
    end = crossing(time, value, last * vdd, rising, middle)
    if start is None or end is None:
        raise WaveError(f"the edge at {middle * 1e9:.3f} ns does not pass {low:.0%} and {high:.0%}")
    return middle, end - start


def latest_crossing(time, value, level, rising, before):
    """Last crossing of `level` in the given sense at or before `before`."""
    found = None
    start = None
    while True:
        at = crossing(time, value, level, rising, start, before)
        if at is None:
            return found
        found = at
        start = at + 1e-18


def level_at(time, value, at):
    if at < time[0] or at > time[-1]:
        raise WaveError(f"{at * 1e9:.3f} ns lies outside the run")
    return float(np.interp(at, time, value))
