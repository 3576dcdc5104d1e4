# ==============================================================================
# range_post.py   Final code and range flag of the range run
# ==============================================================================

import os

from benches.calibrate_post import code_at
from benches.recal_post import PERIOD, half_supply, offset_before
from measure import first_crossing, read_raw, value_at
from measure.post import run, run_folder

LAST_CODE = 63


def figures(plot):
    time = plot.scale
    half = half_supply(plot)
    released = first_crossing(time, plot["v(rst_n)"], half)
    done = first_crossing(time, plot["v(done)"], half, after=released)
    code = code_at(plot, time[-1], half)
    return {
        "range_flag":       int(value_at(time, plot["v(range)"], time[-1]) > half),
        "final_code":       code,
        "code_from_end":    min(code, LAST_CODE - code),
        "offset_before_mv": offset_before(plot, released) * 1e3,
        "done_cycles":      (done - released) / PERIOD,
    }


def main():
    plot = read_raw(os.path.join(run_folder(), "range.raw"))[0]
    for name, value in figures(plot).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main, "range_post")
