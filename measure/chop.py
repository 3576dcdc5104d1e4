# ==============================================================================
# chop.py   Chopped output: average, ripple, settling after each edge
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .rawfile import RawError
from .waveform import _check, window_mean

TAIL = 50e-9          # end of each half period that gives its settled value
GUARD = 10e-9         # before the next edge, which moves the output a little early


@dataclass
class Chopped:
    residual: float       # mean over whole chopping periods
    ripple: float         # half of phase 0's mean less phase 1's
    settling: float      # longest time from an edge into the band
    phase0: float
    phase1: float
    periods: int


def edges(time, phase, threshold, start, stop):
    """Times where phase crosses threshold, either way, inside [start, stop]."""
    time, phase = _check(time, phase)
    above = phase > threshold
    hits = np.nonzero(above[:-1] != above[1:])[0]
    found = []
    for k in hits:
        t0, t1, v0, v1 = time[k], time[k + 1], phase[k], phase[k + 1]
        when = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if start <= when <= stop:
            found.append(float(when))
    return found


def settle_after(time, error, edge, final, band, end):
    """Time from edge until error stays within band of final, up to end."""
    inside = (time > edge) & (time <= end)
    t = np.concatenate(([edge], time[inside]))
    e = np.abs(np.concatenate(([np.interp(edge, time, error)], error[inside])) - final)
    outside = np.nonzero(e > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise RawError(f"output has not settled in the half period after {edge:g} s")
    t0, t1, e0, e1 = t[last], t[last + 1], e[last], e[last + 1]
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1) - edge)


def chopped(time, error, phase, threshold, start, stop, band=1e-4):
    """Figures of a chopped error (out - vin) over the whole chopping periods
    that lie in [start, stop]. phase is the chopper phase as a voltage."""
    time, error = _check(time, error)
    time, phase = _check(time, phase)
    if not np.all(np.isfinite(error)) or not np.all(np.isfinite(phase)):
        raise RawError("the record holds values that are not finite")
    found = edges(time, phase, threshold, start, stop)
    if len(found) < 3:
        raise RawError(f"{len(found)} chopper edges in the window, fewer than a whole period")
    if len(found) % 2 == 0:
        found = found[:-1]
    halves = list(zip(found[:-1], found[1:]))
    lengths = np.diff(found)
    if np.max(lengths) > 1.5 * np.min(lengths):
        raise RawError("chopper half periods differ, so the phase is not running freely")

    means = {0: [], 1: []}
    settles = []
    for begin, end in halves:
        level = int(np.interp((begin + end) / 2, time, phase) > threshold)
        close = end - GUARD
        final = window_mean(time, error, close - TAIL, close)
        drift = abs(np.interp(close, time, error) - np.interp(close - TAIL, time, error))
        if drift > band / 2:
            # still moving at the next edge: never settled in this half period
            settles.append(end - begin)
        else:
            settles.append(settle_after(time, error, begin, final, band, close - TAIL))
        means[level].append(window_mean(time, error, begin, end))
    if not means[0] or not means[1]:
        raise RawError("the window holds only one chopper phase")

    phase0, phase1 = float(np.mean(means[0])), float(np.mean(means[1]))
    return Chopped(
        residual=window_mean(time, error, found[0], found[-1]),
        ripple=(phase0 - phase1) / 2,
        settling=max(settles),
        phase0=phase0,
        phase1=phase1,
        periods=len(halves) // 2,
    )
