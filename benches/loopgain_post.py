# ==============================================================================
# loopgain_post.py   Phase margin from the two Tian runs
# ==============================================================================

import os

from measure import RawError, phase_margin, read_raw, tian_loop_gain, worst
from measure.post import run, run_folder

LEVELS = ["0.7", "0.8", "0.9"]


def margin_at(folder, level):
    voltage = read_raw(os.path.join(folder, f"loop_v_{level}"))[0]
    current = read_raw(os.path.join(folder, f"loop_i_{level}"))[0]
    if len(voltage.scale) != len(current.scale):
        raise RawError("the two runs have different frequency grids")
    # ngspice gives the probe current from sense to out; Tian wants out to sense
    loop = tian_loop_gain(voltage["v(out)"], voltage["v(sense)"], -current["i(vprobe)"])
    return phase_margin(voltage.scale, loop)


def main():
    folder = run_folder()
    margins = []
    for level in LEVELS:
        margin, crossover = margin_at(folder, level)
        tag = level.replace(".", "p")
        print(f"phase_margin_vin{tag}_deg = {margin:.4g}")
        print(f"crossover_vin{tag}_mhz = {crossover / 1e6:.4g}")
        margins.append(margin)
    print(f"phase_margin_deg = {worst(margins, 'min')[0]:.4g}")


if __name__ == "__main__":
    run(main, "loopgain_post")
