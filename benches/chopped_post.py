# ==============================================================================
# chopped_post.py   Chopped residual, ripple, settling and codes
# ==============================================================================

import os

import numpy as np

from measure import RawError, chopped, first_crossing, read_raw, value_at, window_mean
from measure.post import run, run_folder

from .calibrate_post import code_at

PERIOD = 500e-9
START_GUARD = 1e-6       # chopping left to run before the window opens
MIN_WINDOW = 2.9e-6      # three whole chopping periods, less the edges' jitter
BAND = 0.1e-3            # settling band about each phase's value


def main():
    plot = read_raw(os.path.join(run_folder(), "chopped.raw"))[0]
    time = plot.scale
    supply = value_at(time, plot["v(vdd)"], time[-1])
    half = supply / 2

    released = first_crossing(time, plot["v(rst_n)"], half)
    first_done = first_crossing(time, plot["v(done)"], half, after=released)
    requested = first_crossing(time, plot["v(cal)"], half, after=first_done)
    fell = first_crossing(time, plot["v(done)"], half, after=requested, rising=False)
    done = first_crossing(time, plot["v(done)"], half, after=fell)

    # The default search after reset runs with chop high and must leave the
    # chopper in phase 0.
    phase = plot["v(phase)"]
    before = (time > released) & (time < requested)
    if np.max(phase[before]) > half:
        raise RawError("the chopper ran before the cal edge")

    start = done + START_GUARD
    if time[-1] - start < MIN_WINDOW:
        raise RawError("the record ends before three chopping periods after done")
    figures = chopped(time, plot["v(out)"] - plot["v(vin)"], phase, half, start, time[-1],
                      band=BAND)
    supply_current = -window_mean(time, plot["i(vsupply)"], start, time[-1])

    values = {
        "chopped_residual_uv":  abs(figures.residual) * 1e6,
        "chopped_signed_uv":    figures.residual * 1e6,
        "ripple_mv":            abs(figures.ripple) * 1e3,
        "phase0_mv":            figures.phase0 * 1e3,
        "phase1_mv":            figures.phase1 * 1e3,
        "chop_settling_ns":     figures.settling * 1e9,
        "chop_periods":         figures.periods,
        "chop_done_cycles":     (done - requested) / PERIOD,
        "default_done_cycles":  (first_done - released) / PERIOD,
        "default_code":         code_at(plot, requested, half),
        "coarse_code":          code_at(plot, time[-1], half),
        "fine_code":            code_at(plot, time[-1], half, "fc"),
        "idd_chopping_ua":      supply_current * 1e6,
    }
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main, "chopped_post")
