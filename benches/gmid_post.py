# ==============================================================================
# gmid_post.py   gm/ID figures of the lv devices at their sizes
# ==============================================================================

import argparse
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import RawError, read_raw
from measure.post import run, run_folder

ROOT = Path(__file__).resolve().parent.parent

# ---- chart -------------------------------------------------------------------
WIDTH_UM     = 5.0
LENGTHS      = {"0p13": 0.13, "0p25": 0.25, "0p45": 0.45, "0p5": 0.5, "0p75": 0.75,
                "1": 1.0, "2": 2.0, "3": 3.0, "12": 12.0, "40": 40.0}
DRAIN_LEVELS = ["0.15", "0.18", "0.2", "0.25", "0.3", "0.33", "0.4", "0.45", "0.6"]
REFERENCE_UA = 10.0

# ---- figure ------------------------------------------------------------------
FIGURE_LENGTHS = ["0p13", "0p45", "2", "12"]
FIGURE_DRAIN   = "0.3"
FIGURE_FLOOR   = 1e-9          # A/um, below which junction leakage bends gm/ID
SIZE           = (6.4, 4.8)
DPI            = 100

# ---- device points -----------------------------------------------------------
# (label, netlist, instance, drain-source voltages in V). M2 has 0.2 V to
# 0.33 V across it and M6 0.18 V with vin at 0.9 V on a 1.08 V supply.
POINTS = [
    ("pair",   "ip/ota.spice",     "xm2",   ["0.2", "0.33"]),
    ("mirror", "ip/ota.spice",     "xm3",   ["0.4"]),
    ("m6",     "ip/ota.spice",     "xm6",   ["0.18", "0.3"]),
    ("tail",   "ip/ota.spice",     "xm5",   ["0.2"]),
    ("m7",     "ip/ota.spice",     "xm7",   ["0.6"]),
    ("unit",   "ip/trimdac.spice", "xu0_0", ["0.25"]),
]

INSTANCE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\s+(.*)$",
                      re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width_um: float
    length_um: float
    fingers: int


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def devices(path):
    """Every lv MOS of a netlist by instance name."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            continue
        name, drain, gate, source, _, model, rest = match.groups()
        values = dict(re.findall(r"(\w+)=(\S+)", rest))
        found[name.lower()] = Device(name.lower(), drain, gate, source, model[-4:].lower(),
                                     number(values["w"]) * 1e6, number(values["l"]) * 1e6,
                                     int(values.get("ng", 1)))
    if not found:
        raise ValueError(f"no lv MOS in {path}")
    return found


def aspect(device):
    return device.width_um / device.length_um


def currents(branch_ua):
    """Drain current of each point in uA. The tail and M7 are mirrored from
    the 10 uA reference diode, and the DAC unit from the bias block's DAC diode
    at the branch current that the bench measured."""
    bias = devices("ip/bias.spice")
    ota = devices("ip/ota.spice")
    trim = devices("ip/trimdac.spice")
    reference = next(device for device in bias.values()
                     if device.drain == device.gate and device.gate == "iref")
    dac_diode = next(device for device in bias.values()
                     if device.drain == device.gate and device.gate == "vbdac")
    tail = REFERENCE_UA * aspect(ota["xm5"]) / aspect(reference)
    load = REFERENCE_UA * aspect(ota["xm7"]) / aspect(reference)
    unit = branch_ua * aspect(trim["xu0_0"]) / aspect(dac_diode)
    return {"pair": tail / 2, "mirror": tail / 2, "m6": load, "tail": tail, "m7": load,
            "unit": unit}


# ---- sweeps ------------------------------------------------------------------

def sweeps(folder):
    """Curves against VGS for each kind, length and drain level: ID/W in
    A/um, gm/ID, gm/gds, fT in Hz and VDSsat in V."""
    curves = {}
    for level in DRAIN_LEVELS:
        plot = read_raw(os.path.join(folder, f"sweep_{level}"))[0]
        for kind, prefix in (("nmos", "xn"), ("pmos", "xp")):
            for tag in LENGTHS:
                def vector(quantity):
                    # ngspice writes currents as i(...) and voltages as v(...)
                    name = f"@n.{prefix}{tag}.nsg13_lv_{kind}[{quantity}]"
                    for written in (name, f"i({name})", f"v({name})"):
                        if written in plot:
                            return np.abs(np.asarray(plot[written]).real)
                    raise RawError(f"no vector {name} in sweep_{level}")
                current = vector("ids")
                usable = current > 1e-13
                if usable.sum() < 20:
                    raise RawError(f"{kind} {tag} at {level} V carries no current")
                gm, gds, vdsat, cgg = (vector(q)[usable] for q in ("gm", "gds", "vdss", "cgg"))
                current = current[usable]
                curves[kind, tag, level] = {
                    "id_w":    current / WIDTH_UM,
                    "gm_id":   gm / current,
                    "gm_gds":  gm / gds,
                    "ft":      gm / (2 * np.pi * cgg),
                    "vdsat":   vdsat,
                }
    return curves


def at_density(curve, density):
    """Every quantity of a curve at one ID/W, by interpolation on log ID/W."""
    position = np.log(curve["id_w"])
    order = np.argsort(position)
    target = np.log(density)
    if not position[order][0] <= target <= position[order][-1]:
        raise ValueError(f"ID/W {density:.3g} A/um lies outside the sweep")
    return {name: float(np.interp(target, position[order], values[order]))
            for name, values in curve.items()}


def at_length(curves, kind, level, length_um, density):
    """The quantities at any length, interpolated on log L between the two
    chart lengths either side, with gm/gds on a log scale."""
    tags = sorted(LENGTHS, key=LENGTHS.get)
    lengths = np.array([LENGTHS[tag] for tag in tags])
    if not lengths[0] <= length_um <= lengths[-1]:
        raise ValueError(f"L {length_um} um lies outside the chart")
    upper = int(np.searchsorted(lengths, length_um))
    lower = max(upper - 1, 0) if lengths[upper] != length_um else upper
    low = at_density(curves[kind, tags[lower], level], density)
    if lower == upper:
        return low
    high = at_density(curves[kind, tags[upper], level], density)
    share = np.log(length_um / lengths[lower]) / np.log(lengths[upper] / lengths[lower])
    mixed = {name: low[name] + share * (high[name] - low[name]) for name in low}
    mixed["gm_gds"] = float(np.exp(np.log(low["gm_gds"])
                                   + share * (np.log(high["gm_gds"]) - np.log(low["gm_gds"]))))
    return mixed


# ---- report ------------------------------------------------------------------

def report(folder):
    bias = read_raw(os.path.join(folder, "bias"))[0]
    branch_ua = float(np.asarray(bias["branch_ua"]).real[0])
    print(f"dac_branch_ua = {branch_ua:.4g}")
    flowing = currents(branch_ua)
    curves = sweeps(folder)
    for label, path, name, levels in POINTS:
        device = devices(path)[name]
        density = flowing[label] * 1e-6 / device.width_um
        print(f"{label}_id_ua = {flowing[label]:.4g}")
        print(f"{label}_id_w_ua_um = {density * 1e6:.4g}")
        for level in levels:
            point = at_length(curves, device.kind, level, device.length_um, density)
            tag = f"{label}_vds{level.replace('.', 'p')}"
            print(f"{tag}_gm_id = {point['gm_id']:.4g}")
            print(f"{tag}_gm_gds = {point['gm_gds']:.4g}")
            print(f"{tag}_ft_ghz = {point['ft'] / 1e9:.4g}")
            print(f"{tag}_vdsat_mv = {point['vdsat'] * 1e3:.4g}")
        finger_um = device.width_um / device.fingers
        if not WIDTH_UM / 2 <= finger_um <= WIDTH_UM * 2:
            print(f"note: {label} has {finger_um:g} um fingers against the chart's {WIDTH_UM:g} um, "
                  "so narrow-width effects are not in its figures")
    return curves


# ---- drawing -----------------------------------------------------------------

def corner_of(folder):
    """The corner as the run's deck names it, e.g. 'tt, 1.2 V, 27 C'."""
    with open(os.path.join(folder, "run.sp")) as deck:
        title = deck.readline().strip()
    if not title.startswith("* run at "):
        raise ValueError(f"no corner in the first line of {folder}/run.sp")
    return title[len("* run at "):]


def draw(curves, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.4})
    figure, axes = pyplot.subplots(2, 2, figsize=SIZE, dpi=DPI, sharex="row")
    for column, kind in enumerate(["nmos", "pmos"]):
        for tag in FIGURE_LENGTHS:
            curve = curves[kind, tag, FIGURE_DRAIN]
            shown = curve["id_w"] > FIGURE_FLOOR
            label = f"L {LENGTHS[tag]:g} um"
            axes[0, column].semilogx(curve["id_w"][shown] * 1e6, curve["gm_id"][shown], label=label)
            axes[1, column].semilogy(curve["gm_id"][shown], curve["gm_gds"][shown], label=label)
        axes[0, column].set_title(f"sg13_lv_{kind}, |VDS| {FIGURE_DRAIN} V, {corner}")
        axes[0, column].set_xlabel("ID/W (uA/um)")
        axes[0, column].set_ylabel("gm/ID (1/V)")
        axes[1, column].set_xlabel("gm/ID (1/V)")
        axes[1, column].set_ylabel("gm/gds")
        axes[1, column].set_xlim(3, 30)
        axes[0, column].legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figure", help="draw the chart of a run folder into this PNG")
    parser.add_argument("folder", nargs="?", help="run folder, default $SIGNOFF_DIR")
    options = parser.parse_args()
    folder = options.folder or run_folder()
    curves = report(folder)
    if options.figure:
        draw(curves, options.figure, corner_of(folder))


if __name__ == "__main__":
    run(main, "gmid_post")
