# ==============================================================================
# recal_post.py   Offsets and codes of the recal transients
# ==============================================================================

import os

from benches.calibrate_post import code_at
from measure import RawError, first_crossing, read_raw, value_at, window_mean
from measure.post import run, run_folder

PERIOD = 500e-9
SETTLE = 0.6e-6
WINDOW = 0.4e-6


def half_supply(plot):
    return value_at(plot.scale, plot["v(vdd)"], plot.scale[-1]) / 2


def offset_before(plot, released):
    """V(out) - V(vcm) over the last 200 ns of reset, at code 100000 with th low."""
    return window_mean(plot.scale, plot["v(out)"] - plot["v(vcm)"], released - 200e-9, released)


def settled_offset(plot, done, limit):
    """V(out) - V(vin) in normal mode, over a window that opens SETTLE after
    done and must close before limit."""
    start = done + SETTLE
    if start + WINDOW > limit:
        raise RawError(f"normal-mode window {start:g}..{start + WINDOW:g} runs past {limit:g}")
    return window_mean(plot.scale, plot["v(out)"] - plot["v(vin)"], start, start + WINDOW)


def calibration(plot):
    """Search after reset release, then normal mode."""
    time = plot.scale
    half = half_supply(plot)
    released = first_crossing(time, plot["v(rst_n)"], half)
    done = first_crossing(time, plot["v(done)"], half, after=released)
    return {
        "offset_before_mv":  offset_before(plot, released) * 1e3,
        "done_cycles":       (done - released) / PERIOD,
        "residual_mv":       settled_offset(plot, done, time[-1]) * 1e3,
        "code":              code_at(plot, done + SETTLE, half),
        "final_code":        code_at(plot, time[-1], half),
    }


def recalibration(plot):
    """Code loaded at release, then a cal edge and a new search."""
    time = plot.scale
    half = half_supply(plot)
    released = first_crossing(time, plot["v(rst_n)"], half)
    loaded = first_crossing(time, plot["v(done)"], half, after=released)
    cal = first_crossing(time, plot["v(cal)"], half, after=loaded)

    # offset with the loaded code, read before the cal edge
    offset_loaded = settled_offset(plot, loaded, cal)
    code_loaded = code_at(plot, loaded + SETTLE, half)
    range_loaded = int(value_at(time, plot["v(range)"], loaded + SETTLE) > half)

    # the new search and the residual after it
    fall = first_crossing(time, plot["v(done)"], half, after=cal, rising=False)
    rise = first_crossing(time, plot["v(done)"], half, after=fall)
    residual = settled_offset(plot, rise, time[-1])

    return {
        "offset_before_mv":         offset_before(plot, released) * 1e3,
        "load_done_cycles":         (loaded - released) / PERIOD,
        "offset_loaded_mv":         offset_loaded * 1e3,
        "code_loaded":              code_loaded,
        "range_loaded":             range_loaded,
        "cal_to_done_fall_cycles":  (fall - cal) / PERIOD,
        "done_cycles_recal":        (rise - fall) / PERIOD,
        "residual_signed_mv":       residual * 1e3,
        "residual_offset_mv":       abs(residual) * 1e3,
        "code_recal":               code_at(plot, rise + SETTLE, half),
        "final_code":               code_at(plot, time[-1], half),
        "range_flag":               int(value_at(time, plot["v(range)"], time[-1]) > half),
    }


def main():
    plot = read_raw(os.path.join(run_folder(), "recal.raw"))[0]
    for name, value in recalibration(plot).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main, "recal_post")
