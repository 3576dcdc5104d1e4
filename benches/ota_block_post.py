# ==============================================================================
# ota_block_post.py   OTA open-loop figures and saturation margins
# ==============================================================================

import os

import numpy as np

from measure import RawError, open_loop, phase_margin, read_raw, worst
from measure.post import run, run_folder

LEVELS = ["0.7", "0.8", "0.9"]
DEVICES = ["m1", "m2", "m3", "m4", "m5", "m6", "m7"]


def scalar(plot, name):
    values = np.asarray(plot[name]).real
    if values.size != 1 or not np.isfinite(values[0]):
        raise RawError(f"{name} is not one finite value")
    return float(values[0])


def main():
    folder = run_folder()
    gains, crossovers, phases, margins = [], [], [], []
    for level in LEVELS:
        tag = level.replace(".", "p")

        # operating point
        point = read_raw(os.path.join(folder, f"margin_{level}"))[0]
        for device in DEVICES:
            margin = scalar(point, f"margin_{device}") * 1e3
            print(f"margin_{device}_vin{tag}_mv = {margin:.4g}")
            margins.append(margin)
        print(f"gm6_vin{tag}_ms = {scalar(point, 'gm6') * 1e3:.4g}")

        # open loop, broken at sense
        plot = read_raw(os.path.join(folder, f"open_{level}"))[0]
        frequency = plot.scale
        gain, dc_gain = open_loop(frequency, plot["v(out)"], plot["v(sense)"])
        margin, crossover = phase_margin(frequency, gain)
        print(f"dc_gain_vin{tag}_db = {dc_gain:.4g}")
        print(f"ugf_vin{tag}_mhz = {crossover / 1e6:.4g}")
        print(f"phase_at_ugf_vin{tag}_deg = {margin - 180:.4g}")
        gains.append(dc_gain)
        crossovers.append(crossover / 1e6)
        phases.append(margin)

    print(f"dc_gain_db = {worst(gains, 'min')[0]:.4g}")
    print(f"ugf_mhz = {worst(crossovers, 'min')[0]:.4g}")
    print(f"open_loop_margin_deg = {worst(phases, 'min')[0]:.4g}")
    print(f"margin_min_mv = {worst(margins, 'min')[0]:.4g}")


if __name__ == "__main__":
    run(main, "ota_block_post")
