# ==============================================================================
# noise_post.py   Input noise density at 100 kHz
# ==============================================================================

import os
import re

import numpy as np

from measure import RawError, read_raw
from measure.post import run, run_folder

FREQUENCY = 100e3
BAND = 2e3            # width of the narrow .noise bands about 100 kHz and 1 MHz
WINDOWS = {"2us": 2e-6, "6us": 6e-6}

# Devices between the two choppers: the pair and the mirror (the OTA's
# devices with a drain or source on trimp or trimn), the coarse DAC and the
# choppers' own switches. Chopping moves their noise to odd multiples of
# fchop, so at 100 kHz they add what they make about 1 MHz. The OTA's devices
# are found by their nets, because extraction renames them.
CHOPPED_BLOCKS = re.compile(r"^n\.xcore\.(xtrim|xch1|xch2)\.")
FIRST_STAGE = {"trimp", "trimn"}
TOTAL = re.compile(r"^inoise_total_(.+?)\s*=\s*(\S+)\s*$")


def first_stage_devices(path):
    """Instance names of the OTA's devices with a drain or source on a
    first-stage node, read from the run's netlist of the cells."""
    lines = []
    for line in open(path).read().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    names, inside = set(), False
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "ota"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 4:
            if {words[1], words[3]} & FIRST_STAGE:
                names.add(words[0])
    if not names:
        raise RawError(f"{path} has no OTA device on trimp or trimn")
    return names


def is_chopped(name, first_stage):
    if CHOPPED_BLOCKS.match(name):
        return True
    match = re.match(r"^n\.xcore\.xota\.([^.]+)\.", name)
    return bool(match) and match.group(1) in first_stage


def device_totals(path):
    """Input-referred rms noise of each device over a band, from ngspice's
    per-device totals. A device's own entry is the one that others extend
    with a noise source's name."""
    text = open(path).read()
    grand = re.search(r"^inoise_total\s*=\s*(\S+)\s*$", text, re.M)
    if not grand:
        raise RawError(f"{path} has no inoise_total")
    entries = {}
    for line in text.splitlines():
        match = TOTAL.match(line)
        if match:
            entries[match.group(1)] = float(match.group(2))
    devices = {name: value for name, value in entries.items()
               if any(other.startswith(name + "_") for other in entries)}
    if not devices:
        raise RawError(f"{path} has no per-device totals")
    summed = np.sqrt(np.sum(np.square(list(devices.values()))))
    if not np.isclose(summed, float(grand.group(1)), rtol=0.01):
        raise RawError(f"{path}: devices sum to {summed:g}, not the total {grand.group(1)}")
    return devices


def chopped_density(low, high, first_stage):
    """Input density at 100 kHz with the chopped devices taken at 1 MHz."""
    if set(low) != set(high):
        raise RawError("the two bands list different devices")
    chopped = [name for name in low if is_chopped(name, first_stage)]
    if not any(name.startswith("n.xcore.xota.") for name in chopped):
        raise RawError("no OTA device of the first stage in the .noise totals")
    power = sum((high[name] if name in chopped else low[name]) ** 2 for name in low)
    return float(np.sqrt(power / BAND))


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

    # chopped estimate, and the 3.5 sigma noise of a decision that averages
    # over a chopped window of 4 or 12 periods
    low = device_totals(os.path.join(folder, "noise_band_100k.txt"))
    high = device_totals(os.path.join(folder, "noise_band_1meg.txt"))
    first_stage = first_stage_devices(os.path.join(folder, "cells.spice"))
    chopped = chopped_density(low, high, first_stage)
    print(f"chopped_noise_nv = {chopped * 1e9:.4g}")
    for name, window in WINDOWS.items():
        print(f"chop_decision_noise_{name}_uv = {3.5 * chopped / np.sqrt(2 * window) * 1e6:.4g}")
    print("note: chopped_noise_nv takes the pair, mirror, coarse DAC and choppers at 1 MHz, "
          "where chopping moves their flicker noise, and every other device at 100 kHz; "
          "an estimate, since ngspice has no periodic noise analysis")

if __name__ == "__main__":
    run(main, "noise_post")
