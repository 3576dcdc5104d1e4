# ==============================================================================
# noise_post.py   Input noise density at 100 kHz
# ==============================================================================

import os
import re

import numpy as np

from measure import RawError, read_raw
from measure.post import run, run_folder

FREQUENCY = 100e3


def main():
    folder = run_folder()
    plot = read_raw(os.path.join(folder, "noise_spectrum.raw"))[0]
    frequency = plot.scale
    density = np.abs(plot["inoise_spectrum"])
    if not frequency[0] <= FREQUENCY <= frequency[-1]:
        raise RawError("100 kHz is outside the noise sweep")
    at = np.exp(np.interp(np.log(FREQUENCY), np.log(frequency), np.log(density)))
    print(f"input_noise_nv = {at * 1e9:.4g}")

    # the poly resistors (element nr1 inside each rppd) must make noise, or the
    # estimate reads low
    totals = open(os.path.join(folder, "noise_totals.txt")).read()
    resistor = [float(value) for value in
                re.findall(r"^onoise_total_\S+\.nr1\s*=\s*(\S+)\s*$", totals, re.M)]
    if not resistor or max(resistor) <= 0:
        raise RawError("no poly resistor noise in the .noise totals")
    print(f"rppd_output_noise_uv = {1e6 * np.sqrt(np.sum(np.square(resistor))):.4g}")

if __name__ == "__main__":
    run(main, "noise_post")
