# ==============================================================================
# calibrate_post.py   Offset, code and current from the calibrate run
# ==============================================================================

import os

import numpy as np

from measure import RawError, first_crossing, read_raw, value_at, window_mean
from measure.post import run, run_folder

PERIOD = 500e-9
NORMAL_WINDOW = 0.4e-6
STEP_GUARD = 20e-9


def code_at(plot, when, half, prefix="t"):
    bits = [value_at(plot.scale, plot[f"v({prefix}{k})"], when) > half for k in range(6)]
    return sum(1 << k for k, bit in enumerate(bits) if bit)


def main():
    plot = read_raw(os.path.join(run_folder(), "calibrate.raw"))[0]
    time = plot.scale
    supply = value_at(time, plot["v(vdd)"], time[-1])
    half = supply / 2
    out = plot["v(out)"]

    released = first_crossing(time, plot["v(rst_n)"], half)
    done = first_crossing(time, plot["v(done)"], half, after=released)
    vin = plot["v(vin)"]
    stepped = first_crossing(time, -np.abs(vin - 0.8), -0.05, after=done, rising=False)
    if stepped - done < NORMAL_WINDOW + STEP_GUARD + 0.1e-6:
        raise RawError("normal mode starts too late for the residual window")

    # offset before trim, read over the last 200 ns of reset
    before = window_mean(time, out - plot["v(vcm)"], released - 200e-9, released)

    # residual with vin held at 0.8 V after done
    # The window closes before the vin step, whose first nanosecond would
    # otherwise add tens of uV to the mean.
    closed = stepped - STEP_GUARD
    residual = window_mean(time, out - vin, closed - NORMAL_WINDOW, closed)
    supply_current = -window_mean(time, plot["i(vsupply)"], closed - NORMAL_WINDOW, closed)

    # output follows 0.7 V and 0.9 V without a change of code
    follow = max(abs(value_at(time, out - vin, stepped + 0.45e-6)),
                 abs(value_at(time, out - vin, time[-1])))
    final_code = code_at(plot, time[-1], half)
    code_at_done = code_at(plot, done + 50e-9, half)

    # slopes of the first two integrations and their trial codes, for the
    # integration gain that calibrate works out with the draw's bit steps
    slopes, trials = [], []
    opened = released
    for _ in range(2):
        opened = first_crossing(time, plot["v(open_fb)"], half, after=opened + 1e-9)
        fit = (time > opened + 30e-9) & (time < opened + 130e-9)
        slopes.append(np.polyfit(time[fit], out[fit], 1)[0])
        trials.append(code_at(plot, opened + 50e-9, half))
    if trials[0] == trials[1]:
        raise RawError("the first two integrations ran at the same trial code")

    vbdac = plot["v(xcore.vbdac)"]
    vbdac_drift = value_at(time, vbdac, time[-1]) - value_at(time, vbdac, released)

    figures = {
        "residual_offset_mv":  abs(residual) * 1e3,
        "residual_signed_mv":  residual * 1e3,
        "done_cycles":         (done - released) / PERIOD,
        "idd_ua":              supply_current * 1e6,
        "offset_before_mv":    before * 1e3,
        "reset_correction_lsb": 0.25,
        "final_code":          final_code,
        "code_change":         final_code - code_at_done,
        "range_flag":          int(value_at(time, plot["v(range)"], time[-1]) > half),
        "follow_error_mv":     follow * 1e3,
        "first_slope_v_per_us": slopes[0] * 1e-6,
        "second_slope_v_per_us": slopes[1] * 1e-6,
        "first_trial_code":    trials[0],
        "second_trial_code":   trials[1],
        "vbdac_v":             value_at(time, vbdac, released),
        "vbdac_drift_mv":      vbdac_drift * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: offset_before_mv is V(out) - V(vcm) at the reset code 100000, whose net "
          "correction is +Iu/2 (reset_correction_lsb, a quarter step)")


if __name__ == "__main__":
    run(main, "calibrate_post")
