# ==============================================================================
# settle_post.py   Worst 0.1 % settling time of both edges
# ==============================================================================

import os

from measure import read_raw, settling_time, worst
from measure.post import run, run_folder

# start, end of the level, from, to
EDGES = [("rise", 1.0e-6, 2.0e-6, 0.7, 0.9),
         ("fall", 2.0e-6, 3.0e-6, 0.9, 0.7)]


def main():
    plot = read_raw(os.path.join(run_folder(), "settle.raw"))[0]
    times = []
    for name, start, stop, initial, final in EDGES:
        settled = settling_time(plot.scale, plot["v(out)"], start, stop, initial, final, 1e-3)
        print(f"settling_{name}_ns = {settled * 1e9:.4g}")
        times.append(settled * 1e9)
    print(f"settling_ns = {worst(times, 'max')[0]:.4g}")


if __name__ == "__main__":
    run(main, "settle_post")
