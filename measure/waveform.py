# ==============================================================================
# waveform.py   Transient measures: crossings, windows, settling
# ==============================================================================

import numpy as np

from .rawfile import RawError


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise RawError("time and value must be equal 1-D vectors of two points or more")
    if np.any(np.diff(time) < 0):
        raise RawError("time is not monotonic")
    return time, value


def value_at(time, value, when):
    time, value = _check(time, value)
    if not time[0] <= when <= time[-1]:
        raise RawError(f"time {when:g} outside the record")
    return float(np.interp(when, time, value))


def window_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop]."""
    time, value = _check(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise RawError(f"window {start:g}..{stop:g} outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return float(np.trapezoid(level, grid) / (stop - start))


def first_crossing(time, value, level, after=None, rising=True):
    """First time value crosses level in the given sense, after a given time."""
    time, value = _check(time, value)
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = value[start:] > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if hits.size == 0:
        raise RawError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    k = start + hits[0]
    t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settling_time(time, value, start, stop, initial, final, tolerance=1e-3):
    """Time from start until value stays within tolerance of the step about its
    final level, where the final level is read at the end of [start, stop]."""
    time, value = _check(time, value)
    step = abs(final - initial)
    if step <= 0:
        raise RawError("step size is zero")
    if not time[0] <= start < stop <= time[-1]:
        raise RawError(f"window {start:g}..{stop:g} outside the record")
    band = tolerance * step
    settled_level = value_at(time, value, stop)
    if abs(settled_level - final) > 0.1 * step:
        raise RawError(f"output ends at {settled_level:g}, far from the step's {final:g}")
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    error = np.abs(value[inside] - settled_level)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise RawError("output has not settled by the end of the window")
    # interpolate the last exit from the band
    t0, t1 = t[last], t[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    # a level read at the window's end means little unless it has held there
    if stop - crossing < 0.1 * (stop - start):
        raise RawError("output has not settled by the end of the window")
    return float(crossing - start)
