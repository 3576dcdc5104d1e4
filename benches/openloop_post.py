# ==============================================================================
# openloop_post.py   DC gain and unity-gain frequency
# ==============================================================================

import os

import numpy as np

from measure import open_loop, read_raw, unity_gain, worst
from measure.post import run, run_folder

LEVELS = ["0.7", "0.8", "0.9"]


def main():
    folder = run_folder()
    gains, crossovers = [], []
    for level in LEVELS:
        plot = read_raw(os.path.join(folder, f"open_{level}"))[0]
        frequency = plot.scale
        gain, dc_gain = open_loop(frequency, plot["v(out)"], plot["v(sense)"])
        crossover, _ = unity_gain(frequency, gain)
        tag = level.replace(".", "p")
        print(f"dc_gain_vin{tag}_db = {dc_gain:.4g}")
        print(f"ugf_vin{tag}_mhz = {crossover / 1e6:.4g}")
        gains.append(dc_gain)
        crossovers.append(crossover / 1e6)
    print(f"dc_gain_db = {worst(gains, 'min')[0]:.4g}")
    print(f"ugf_mhz = {worst(crossovers, 'min')[0]:.4g}")
    # one period of integration multiplies the offset by gm1 T / Cc, about 2 pi UGF T
    print(f"integration_gain_estimate = {2 * np.pi * worst(crossovers, 'min')[0] * 1e6 * 500e-9:.4g}")


if __name__ == "__main__":
    run(main, "openloop_post")
