#!/usr/bin/env python3
# ==============================================================================
# plots.py   Datasheet plots from a sign-off run tree
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib                                    # noqa: E402
matplotlib.use("Agg")
from matplotlib import pyplot                        # noqa: E402

from benches.loopgain_post import margin_at         # noqa: E402
from measure import (RawError, first_crossing, phase_margin, read_raw,  # noqa: E402
                     tian_loop_gain, value_at)

# ---- settings -------------------------------------------------------------------
RUN_TREE    = ROOT / "build" / "signoff" / "mostly_null"
OUT_FOLDER  = ROOT / "doc"

LOCKED      = ["tt", "slow", "fast"]
COLOURS     = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
LOOP_LEVEL  = "0.8"
LIMIT_MV    = 1.0
SIZE        = (6.4, 4.0)
DPI         = 100
NOTE_GREY   = "0.35"
BLOCK_NAMES = {"ota": "OTA", "trimdac": "trim DAC"}

pyplot.rcParams.update({
    "font.size":         8,
    "axes.grid":         True,
    "axes.axisbelow":    True,
    "grid.color":        "0.88",
    "grid.linewidth":    0.6,
    "legend.fontsize":   7,
    "legend.framealpha": 0.9,
    "lines.linewidth":   1.0,
})


class PlotError(Exception):
    pass


# ==============================================================================
# Run tree readers
# ==============================================================================

def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def require(path):
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{shown(path)} is missing")
    return path


def load_plot(path):
    try:
        return read_raw(require(path))[0]
    except (RawError, IndexError) as error:
        raise PlotError(f"{shown(path)}: {error or 'no plot'}") from None


def read_figures(path):
    """The 'name = number' lines of a post.log, as floats."""
    figures = {}
    for line in require(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise PlotError(f"{shown(path)}: {match.group(1)} is not a number") from None
    return figures


def figure(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        raise PlotError(f"{shown(path)} gives no {name}")
    return figures[name]


def sample_folders(bench_folder, corner):
    """The <corner>_sample_N folders of a bench, in order of N."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = []
    for folder in Path(bench_folder).glob(f"{corner}_sample_*"):
        match = pattern.fullmatch(folder.name)
        if match and folder.is_dir():
            found.append((int(match.group(1)), folder))
    if not found:
        raise PlotError(f"{shown(bench_folder)} holds no {corner}_sample_N run")
    return [folder for _, folder in sorted(found)]


def corner_conditions(folder):
    """Device corner, supply and temperature from the run deck's first line,
    or from the header that signoff hands a command bench."""
    header = Path(folder) / "header.spice"
    if header.is_file():
        text = header.read_text()
        name = re.match(r"\*\s*(\S+)", text)
        vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, flags=re.MULTILINE)
        temp = re.search(r"^\.temp\s+(\S+)", text, flags=re.MULTILINE)
        if not (name and vdd and temp):
            raise PlotError(f"{shown(header)} gives no corner, vdd or temperature")
        return f"{name.group(1)}, {float(vdd.group(1)):g} V, {float(temp.group(1)):g} C"
    path = require(Path(folder) / "run.sp")
    first = path.read_text().splitlines()[:1]
    match = re.match(r"\*\s*run at\s+(.*)", first[0]) if first else None
    if not match:
        raise PlotError(f"{shown(path)} does not begin with '* run at'")
    return ", ".join(part.strip() for part in match.group(1).split(",")[:3])


def netlist_state(folder):
    """Which blocks the run simulated from their extracted layouts."""
    path = require(Path(folder) / "cells.spice")
    extracted = re.findall(r"^\*\s*(\w+), extracted", path.read_text(), flags=re.MULTILINE)
    if not extracted:
        return "schematic"
    names = [BLOCK_NAMES.get(name, name) for name in extracted]
    return " and ".join(names) + " extracted"


def trim_code(bits, half):
    """Trim code from the six bit waveforms t0 (LSB) to t5."""
    if len(bits) != 6:
        raise PlotError(f"the trim code needs six bits, not {len(bits)}")
    code = np.zeros(np.shape(bits[0]), dtype=int)
    for weight, bit in enumerate(bits):
        code += (np.asarray(bit) > half).astype(int) << weight
    return code


def read_residuals(path):
    """Signed residuals in mV from a one-column CSV headed residual_mv."""
    lines = require(path).read_text().splitlines()
    if not lines or lines[0].strip() != "residual_mv":
        raise PlotError(f"{shown(path)} does not begin with the header line residual_mv")
    try:
        values = np.array([float(line) for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{shown(path)}: {error}") from None
    if values.size == 0:
        raise PlotError(f"{shown(path)} holds no residual")
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{shown(path)} holds NaN or infinity")
    return values


# ==============================================================================
# Plots
# ==============================================================================

def new_figure(rows=1, heights=None):
    return pyplot.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False,
                           gridspec_kw={"height_ratios": heights} if heights else None)


def footnote(fig, text):
    fig.text(0.99, 0.01, text, ha="right", va="bottom", fontsize=6.5, color=NOTE_GREY)


def loop_gain(spec):
    fig, axes = new_figure(2, [3, 2])
    magnitude_axis, phase_axis = axes[:, 0]
    states = set()

    for corner in LOCKED:
        folder = require(spec / "loopgain" / corner)
        voltage = load_plot(folder / f"loop_v_{LOOP_LEVEL}")
        current = load_plot(folder / f"loop_i_{LOOP_LEVEL}")
        if len(voltage.scale) != len(current.scale):
            raise PlotError(f"{shown(folder)}: the two Tian runs have different frequency grids")

        # same sign as loopgain_post: ngspice gives the probe current from sense to out
        frequency = voltage.scale
        loop = tian_loop_gain(voltage["v(out)"], voltage["v(sense)"], -current["i(vprobe)"])
        margin, crossover = phase_margin(frequency, loop)
        bench_margin, bench_crossover = margin_at(str(folder), LOOP_LEVEL)
        if abs(margin - bench_margin) > 1e-6 or abs(crossover / bench_crossover - 1) > 1e-9:
            raise PlotError(f"{shown(folder)}: the plotted loop gain disagrees with benches/loopgain_post.py")

        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase_at_crossover = margin - 180.0
        colour = COLOURS[corner]
        label = f"{corner}  {crossover / 1e6:.1f} MHz, PM {margin:.1f} deg"
        magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=colour, label=label)
        phase_axis.semilogx(frequency, phase, color=colour)
        magnitude_axis.plot(crossover, 0.0, "o", color=colour, markersize=4)
        phase_axis.plot(crossover, phase_at_crossover, "o", color=colour, markersize=4)
        for axis in (magnitude_axis, phase_axis):
            axis.axvline(crossover, color=colour, linestyle=":", linewidth=0.8)
        states.add(netlist_state(folder))

    magnitude_axis.axhline(0.0, color="0.3", linewidth=0.6)
    phase_axis.axhline(-180.0, color="0.3", linewidth=0.6)
    magnitude_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_yticks(np.arange(-360, 1, 90))
    phase_axis.set_xlim(frequency[0], frequency[-1])
    magnitude_axis.legend(loc="lower left")
    footnote(fig, f"loopgain.sp, Tian probe, vin {LOOP_LEVEL} V, 2 pF, "
                  + "; ".join(sorted(states)))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


def code_scale(axis, microseconds, code):
    """The trim code's axis over the whole run, with the final code named."""
    final = int(code[-1])
    axis.annotate(f"{final} ({final:06b})", (microseconds[-1], final),
                  xytext=(-4, 6), textcoords="offset points", ha="right", fontsize=7)
    axis.set_ylabel("trim code")
    axis.set_xlabel("time (us)")
    axis.set_ylim(-4, 67)
    axis.set_yticks([0, 16, 32, 48, 63])
    axis.set_xlim(microseconds[0], microseconds[-1])


def calibration(spec):
    folder = require(spec / "calibrate" / "tt")
    plot = load_plot(folder / "calibrate.raw")
    time = plot.scale
    half = value_at(time, plot["v(vdd)"], time[-1]) / 2
    released = first_crossing(time, plot["v(rst_n)"], half)
    done = first_crossing(time, plot["v(done)"], half, after=released)
    code = trim_code([plot[f"v(t{k})"] for k in range(6)], half)
    offset_mv = (plot["v(out)"] - plot["v(vcm)"]) * 1e3

    fig, axes = new_figure(2, [3, 2])
    out_axis, code_axis = axes[:, 0]
    microseconds = time * 1e6
    out_axis.plot(microseconds, offset_mv, color="tab:blue", linewidth=0.8, label="out - vcm")
    code_axis.step(microseconds, code, where="post", color="tab:purple", label="trim code")
    for axis in (out_axis, code_axis):
        axis.axvline(released * 1e6, color="0.2", linestyle="--", linewidth=0.8,
                     label="reset release" if axis is out_axis else None)
        axis.axvline(done * 1e6, color="tab:red", linestyle="--", linewidth=0.8,
                     label="done" if axis is out_axis else None)

    code_scale(code_axis, microseconds, code)
    out_axis.set_ylabel("out - vcm (mV)")
    out_axis.legend(loc="lower left")
    footnote(fig, f"calibrate.sp at tt ({corner_conditions(folder)}), nominal devices, "
                  f"{netlist_state(folder)}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


def offset_trim(spec):
    bench = require(spec / "calibrate")
    fig, axes = new_figure()
    axis = axes[0, 0]
    states = set()
    centres = []
    draws = set()

    for group, corner in enumerate(LOCKED):
        folders = sample_folders(bench, corner)
        before, after = [], []
        for folder in folders:
            path = folder / "post.log"
            figures = read_figures(path)
            before.append(figure(figures, "offset_before_mv", path))
            after.append(figure(figures, "residual_signed_mv", path))
            states.add(netlist_state(folder))
        position = group * (len(folders) + 3) + np.arange(1, len(folders) + 1)
        centres.append(position.mean())
        draws.add(len(folders))
        colour = COLOURS[corner]
        axis.plot(position, before, "o", markerfacecolor="none", markeredgecolor=colour,
                  markersize=5, label="before trim (code 100000)" if group == 0 else None)
        axis.plot(position, after, "o", color=colour, markersize=4,
                  label="after trim" if group == 0 else None)

    for sign in (-1, 1):
        axis.axhline(sign * LIMIT_MV, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"{LIMIT_MV:g} mV limit" if sign > 0 else None)
    axis.axhline(0.0, color="0.3", linewidth=0.6)
    low, high = axis.get_ylim()
    axis.set_ylim(low, max(high, 1.6 * LIMIT_MV))
    axis.set_xticks(centres)
    axis.set_xticklabels([f"{corner} draws" for corner in LOCKED])
    axis.grid(axis="x", visible=False)
    axis.set_ylabel("offset (mV)")
    legend = axis.legend(loc="upper left", ncol=3)
    for handle in legend.legend_handles[:2]:
        handle.set_color("0.3")
        if handle.get_label().startswith("before"):
            handle.set_markerfacecolor("none")
    counts = " or ".join(str(count) for count in sorted(draws))
    footnote(fig, f"calibrate.sp, {counts} mismatch draws per corner, " + "; ".join(sorted(states)))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


def model_residual(spec):
    path = spec / "model" / "slow" / "residuals.csv"
    residuals = read_residuals(path)
    inside = int(np.count_nonzero(np.abs(residuals) <= LIMIT_MV))
    reach = max(1.5 * LIMIT_MV, float(np.max(np.abs(residuals))) * 1.05)

    fig, axes = new_figure()
    axis = axes[0, 0]
    axis.hist(residuals, bins=np.linspace(-reach, reach, 81), color="tab:blue",
              label=f"{residuals.size:,} parts, {inside:,} within {LIMIT_MV:g} mV")
    for sign in (-1, 1):
        axis.axvline(sign * LIMIT_MV, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"{LIMIT_MV:g} mV limit" if sign > 0 else None)
    axis.set_xlim(-reach, reach)
    axis.set_xlabel("residual offset (mV)")
    axis.set_ylabel("parts")
    axis.legend(loc="upper left")
    footnote(fig, f"model bench at slow, {path.relative_to(spec.parent)}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


RECAL_RUN = "slow_temp_125_vdd_1.08"
RECAL_SPAN_MV = 1.5


def recalibration(spec):
    folder = require(spec / "recal" / RECAL_RUN)
    figures = read_figures(folder / "command.log")
    residual_27c = figure(figures, "residual_27c_mv", folder / "command.log")
    code_27c = int(figure(figures, "code_27c", folder / "command.log"))
    plot = load_plot(folder / "recal.raw")
    time = plot.scale
    half = value_at(time, plot["v(vdd)"], time[-1]) / 2
    released = first_crossing(time, plot["v(rst_n)"], half)
    loaded = first_crossing(time, plot["v(done)"], half, after=released)
    cal = first_crossing(time, plot["v(cal)"], half, after=loaded)
    searching = first_crossing(time, plot["v(done)"], half, after=cal, rising=False)
    done = first_crossing(time, plot["v(done)"], half, after=searching)
    code = trim_code([plot[f"v(t{k})"] for k in range(6)], half)
    offset_mv = np.clip((plot["v(out)"] - plot["v(vin)"]) * 1e3, -RECAL_SPAN_MV, RECAL_SPAN_MV)

    shown_from = released - 1e-6
    keep = time >= shown_from
    microseconds = time[keep] * 1e6
    fig, axes = new_figure(2, [3, 2])
    out_axis, code_axis = axes[:, 0]
    out_axis.plot(microseconds, offset_mv[keep], color="tab:blue", linewidth=0.8,
                  label="out - vin, clipped during the search")
    out_axis.axhline(residual_27c, color="0.4", linestyle=":", linewidth=0.9,
                     label=f"residual at 27 C, code {code_27c}")
    code_axis.step(microseconds, code[keep], where="post", color="tab:purple", label="trim code")
    marks = [(released, "0.2", "reset release, load high"), (cal, "tab:orange", "cal"),
             (done, "tab:red", "done after the new search")]
    for axis in (out_axis, code_axis):
        for when, colour, label in marks:
            axis.axvline(when * 1e6, color=colour, linestyle="--", linewidth=0.8,
                         label=label if axis is out_axis else None)

    code_scale(code_axis, microseconds, code)
    out_axis.set_ylim(-RECAL_SPAN_MV * 1.05, RECAL_SPAN_MV * 1.8)
    out_axis.set_ylabel("out - vin (mV)")
    out_axis.legend(loc="upper left", ncol=3)
    footnote(fig, f"recal at {corner_conditions(folder)}, seed 1 trimmed at 27 C, "
                  f"{netlist_state(folder)}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


CHOP_RUN     = "tt"
CHOP_SHOWN_S = 3.2e-6     # the end of the record, about three chopping periods
CHOP_SPAN_MV = 1.0


def chopped(spec):
    folder = require(spec / "chopped" / CHOP_RUN)
    figures = read_figures(folder / "post.log")
    average_uv = figure(figures, "chopped_signed_uv", folder / "post.log")
    ripple_mv = figure(figures, "ripple_mv", folder / "post.log")
    plot = load_plot(folder / "chopped.raw")
    time = plot.scale
    half = value_at(time, plot["v(vdd)"], time[-1]) / 2
    keep = time >= time[-1] - CHOP_SHOWN_S
    microseconds = (time[keep] - time[keep][0]) * 1e6
    error_mv = np.clip((plot["v(out)"] - plot["v(vin)"])[keep] * 1e3, -CHOP_SPAN_MV, CHOP_SPAN_MV)
    phase = (plot["v(phase)"][keep] > half).astype(int)

    fig, axes = new_figure(2, [3, 1])
    out_axis, phase_axis = axes[:, 0]
    out_axis.plot(microseconds, error_mv, color="tab:blue", linewidth=0.8,
                  label=f"out - vin, clipped to {CHOP_SPAN_MV:g} mV at the edges")
    out_axis.axhline(average_uv * 1e-3, color="tab:red", linestyle="--", linewidth=0.9,
                     label=f"average over whole periods, {average_uv:.1f} uV")
    out_axis.set_ylim(-CHOP_SPAN_MV * 1.05, CHOP_SPAN_MV * 1.4)
    out_axis.set_ylabel("out - vin (mV)")
    out_axis.legend(loc="upper left", ncol=2)
    out_axis.set_title(f"ripple {ripple_mv:.3f} mV", fontsize=7, loc="right")
    phase_axis.step(microseconds, phase, where="post", color="tab:purple")
    phase_axis.set_yticks([0, 1])
    phase_axis.set_ylabel("phase")
    phase_axis.set_xlabel("time in chopped operation (us)")
    footnote(fig, f"chopped at {corner_conditions(folder)}, nominal devices, vin 0.8 V, "
                  f"{netlist_state(folder)}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


PLOTS = [
    ("loop_gain.png",      loop_gain),
    ("calibration.png",    calibration),
    ("offset_trim.png",    offset_trim),
    ("model_residual.png", model_residual),
    ("recalibration.png",  recalibration),
    ("chopped.png",        chopped),
]


# ==============================================================================
# Main
# ==============================================================================

def main(argv):
    if len(argv) > 3:
        print("usage: plots.py [RUN_TREE] [OUT_FOLDER]", file=sys.stderr)
        return 2
    tree = Path(argv[1]) if len(argv) > 1 else RUN_TREE
    out = Path(argv[2]) if len(argv) > 2 else OUT_FOLDER
    spec = tree / "spec"
    if not spec.is_dir():
        print(f"plots: {shown(spec)} is missing", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    # every plot is tried, so one missing input does not hide the others' faults
    failed = 0
    for name, draw in PLOTS:
        try:
            fig = draw(spec)
            fig.savefig(out / name, dpi=DPI, metadata={"Software": None})
            pyplot.close(fig)
        except (PlotError, RawError, OSError, ValueError) as error:
            pyplot.close("all")
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{shown(out / name)}  {(out / name).stat().st_size / 1024:.0f} kB")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
