# ==============================================================================
# bench.py   Model bench: block runs, then 10,000 parts
# ==============================================================================

import dataclasses
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import integrate, stats

from measure import read_raw
from measure.post import run
from model import buffer
from model.blocks import Corner, need, run_deck

PARTS = 10_000
SEED = 20261225
DRAWS = 10
OFFSET_DRAWS = 40
WORKERS = 8
DRAW_SEARCH_STEPS = 9
DRAW_SEEDS = range(101, 101 + DRAWS)
OFFSET_SEEDS = range(101, 101 + OFFSET_DRAWS)
PERIOD_S = 500e-9
CONFIDENCE = 0.95
BIT_NAMES = [f"bit{k}_mv" for k in range(buffer.BITS)]
ERROR_NAMES = [f"bit{k}_error_pct" for k in range(buffer.BITS)]


def upper_sigma(values):
    """Sample sigma raised to its upper confidence bound, since a few tens of
    draws set the tail of 10,000 parts."""
    count = len(values)
    return float(np.std(values, ddof=1) * np.sqrt((count - 1) / stats.chi2.ppf(1 - CONFIDENCE, count - 1)))


def window_rms_mv(frequency, density):
    """rms input noise seen by one decision: the input density in V/rtHz
    weighted by the integrator's window, |sin(pi f T) / (pi f T)|^2."""
    window = np.sinc(frequency * PERIOD_S) ** 2
    return 1e3 * float(np.sqrt(integrate.trapezoid(density ** 2 * window, frequency)))


def integrated_noise_mv(folder):
    """Decision noise from the .noise run. An estimate, because ngspice has no
    periodic noise analysis."""
    plot = read_raw(os.path.join(folder, "noise_spectrum.raw"))[0]
    return window_rms_mv(np.real(plot.scale), np.abs(plot["inoise_spectrum"]))


def trim_figures(figures):
    steps = np.array(need(figures, BIT_NAMES, "trim_step"))
    zero, half, low, high = need(figures, ["zero_mv", "half_mv", "follow_low_mv", "follow_high_mv"],
                                 "trim_step")
    # out - vin falls by 0.2 V / (1 + A) from vin 0.7 V to 0.9 V
    loop_gain = 200.0 / (low - high) - 1
    return steps, zero, half, loop_gain


def block_runs(corner):
    """Every block parameter of the model at the corner."""
    folder = os.path.join(corner.folder, "blocks")
    nominal = corner.header_for()

    def run(deck, header, name):
        return run_deck(f"benches/{deck}.sp", os.path.join(folder, name), header, corner.netlist)

    def nominal_run(deck):
        return run(deck, nominal, deck)

    # ---- mismatch draws --------------------------------------------------------
    # The DAC's bit errors are read with the trim nodes at vdd - 0.49 V, the
    # first level of trimdac_block, where the cascodes have least headroom,
    # and against the array's own mean unit. The raw
    # offset is one operating point a draw, so it gets more draws than the
    # transients to narrow its sigma's upper bound.
    def reset_draw(seed):
        return need(run("offset_reset", corner.header_for(seed=seed), f"offset_reset_{seed}"),
                    ["reset_mv"], "offset_reset")[0]

    def dac_draw(seed):
        return need(run("trimdac_block", corner.header_for(seed=seed), f"trimdac_block_{seed}"),
                    ERROR_NAMES, "trimdac_block", index=0)

    # Nine bisection steps resolve 0.5 mV, which adds under 1 % to a latch
    # sigma of 1.5 mV or more and saves a tenth of the latch runs' time.
    def latch_draw(seed):
        header = corner.header_for(seed=seed) + [f".param search_steps = {DRAW_SEARCH_STEPS}"]
        return need(run("latch_offset", header, f"latch_offset_{seed}"),
                    ["offset_mv"], "latch_offset")[0]

    # ---- all runs on the workers --------------------------------------------------
    # The latch runs are the longest, so they are queued first and the workers
    # finish together. A failed run cancels what is still queued.
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        latch_nominal = pool.submit(nominal_run, "latch_offset")
        latch_draws = [pool.submit(latch_draw, seed) for seed in DRAW_SEEDS]
        trim_nominal = pool.submit(nominal_run, "trim_step")
        integrate_nominal = pool.submit(nominal_run, "integrate")
        noise_nominal = pool.submit(nominal_run, "noise")
        dac_draws = [pool.submit(dac_draw, seed) for seed in DRAW_SEEDS]
        reset_draws = [pool.submit(reset_draw, seed) for seed in OFFSET_SEEDS]

        trip, kickback = need(latch_nominal.result(), ["offset_mv", "kick_out_mv"],
                              "latch_offset")
        trips = [future.result() for future in latch_draws]
        steps, zero, half, loop_gain = trim_figures(trim_nominal.result())
        gain, decision_zero = need(integrate_nominal.result(), ["gain", "decision_zero_mv"],
                                   "integrate")
        noise_nominal.result()
        noise = integrated_noise_mv(os.path.join(folder, "noise"))
        errors = [future.result() for future in dac_draws]
        resets = [future.result() for future in reset_draws]
    finally:
        pool.shutdown(cancel_futures=True)

    spread = np.array([upper_sigma(column) for column in np.array(errors).T]) / 100
    drawn = {
        "offset_sigma_drawn_mv": float(np.std(resets, ddof=1)),
        "unit_spread_drawn_pct": float(np.std(np.array(errors)[:, 0], ddof=1)),
        "latch_sigma_drawn_mv":  float(np.std(trips, ddof=1)),
    }

    return drawn, buffer.Blocks(
        steps_mv=steps, half_mv=half, zero_mv=zero, loop_gain=loop_gain,
        gain=gain, decision_zero_mv=decision_zero,
        offset_sigma_mv=upper_sigma(resets), step_spread=spread,
        trip_mv=trip, trip_sigma_mv=upper_sigma(trips), kickback_mv=kickback,
        noise_mv=noise,
    )


def heated(corner, blocks, temp):
    """The corner's blocks with the trim figures taken again at another
    temperature, for the drift of a trimmed part."""
    figures = run_deck("benches/trim_step.sp", os.path.join(corner.folder, f"trim_step_{temp:g}C"),
                       corner.header_for(temp=temp), corner.netlist)
    steps, zero, half, loop_gain = trim_figures(figures)
    return dataclasses.replace(blocks, steps_mv=steps, zero_mv=zero, half_mv=half,
                               loop_gain=loop_gain)


def write_column(path, header, columns):
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, comments="",
               fmt="%.6g")


def main():
    corner = Corner()
    drawn, blocks = block_runs(corner)
    step = buffer.step_mv(blocks)

    # ---- block parameters --------------------------------------------------------
    printed = {
        "step_mv":           step,
        "half_step_mv":      blocks.half_mv,
        "zero_code_mv":      blocks.zero_mv,
        "loop_gain_db":      20 * np.log10(blocks.loop_gain),
        "integration_gain":  blocks.gain,
        "decision_zero_mv":  blocks.decision_zero_mv,
        "offset_sigma_mv":   blocks.offset_sigma_mv,
        "unit_spread_pct":   100 * blocks.step_spread[0],
        "msb_spread_pct":    100 * blocks.step_spread[-1],
        "latch_trip_mv":     blocks.trip_mv,
        "latch_sigma_mv":    blocks.trip_sigma_mv,
        "kickback_mv":       blocks.kickback_mv,
        "settle_residue_mv": buffer.settle_residue_mv(blocks),
        "decision_noise_mv": blocks.noise_mv,
        **drawn,
    }
    for k in range(buffer.BITS):
        printed[f"bit{k}_step_mv"] = blocks.steps_mv[k]

    # ---- 10,000 parts at the corner --------------------------------------------------
    parts = buffer.draw(blocks, PARTS, np.random.default_rng(SEED))
    yield_pct, residual = buffer.parts_yield(parts, blocks)
    printed["yield_pct"] = yield_pct
    printed["residual_worst_mv"] = float(np.max(np.abs(residual)))
    printed["residual_999_mv"] = float(np.quantile(np.abs(residual), 0.999))
    write_column(os.path.join(corner.folder, "residuals.csv"), "residual_mv", [residual])

    # ---- latch term over the same parts -----------------------------------------------
    latch = np.abs(buffer.latch_term_mv(parts, blocks))
    printed["latch_term_sigma_mv"] = blocks.trip_sigma_mv / (1 + blocks.gain)
    printed["latch_term_999_mv"] = float(np.quantile(latch, 0.999))
    printed["latch_term_worst_mv"] = float(np.max(latch))

    # ---- raw offset sweep about mid-scale -----------------------------------------
    raw_steps, swept = buffer.raw_sweep(blocks)
    printed["sweep_worst_mv"] = float(np.max(np.abs(swept)))
    printed["sweep_worst_steps"] = printed["sweep_worst_mv"] / step
    write_column(os.path.join(corner.folder, "sweep.csv"), "raw_steps,residual_mv",
                 [raw_steps, swept])

    # ---- drift from 27 C to 125 C after a trim at 27 C --------------------------------
    # only where the corner itself sits at 27 C, which is where the drift is specified
    if corner.temp == 27:
        hot = heated(corner, blocks, 125)
        drift = buffer.drift_mv(blocks, hot, PARTS, np.random.default_rng(SEED))
        printed["drift_mv"] = float(np.quantile(np.abs(drift), 0.999))
        printed["drift_worst_mv"] = float(np.max(np.abs(drift)))

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print("note: decision_noise_mv is an estimate from .noise weighted by one integration "
          "period, because ngspice has no periodic noise analysis")
    print(f"note: the parts are drawn with each spread at its 95 % upper bound from {DRAWS} "
          f"draws, {OFFSET_DRAWS} for the raw offset (the *_drawn figures are the draws' own "
          "sigmas); drift_mv is the 99.9 % point of 10,000 parts")
    print("note: latch_term_* is the latch trip point over 1 + G, the nominal trip included, "
          "as 1 sigma, the 99.9 % point and the worst of the 10,000 parts")


if __name__ == "__main__":
    run(main, "model")
