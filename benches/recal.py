# ==============================================================================
# recal.py   Code trimmed at 27 C, drift at temperature, re-calibration
# ==============================================================================

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import recal_post
from measure import read_raw
from measure.post import run
from model import buffer
from model.bench import trim_figures
from model.blocks import BlockError, Corner, need, run_deck

TRIM_TEMP = 27
RUN_MINUTES = 12

# One draw a corner, the one that signoff gives its first mismatch sample, so
# the bench runs once a corner and its draw is calibrate's sample 1.
DRAW_SEED = 1

# Another draw moves the offset before trim by about 1 mV, the same draw by a
# few uV between an operating point and the transient.
DRAW_TOLERANCE_MV = 0.05

# The run at 27 C stops 1.4 us after its done, which falls near 13 us.
CALIBRATION = [
    ".param load_level = 0",
    ".param cal_level = 0",
    ".param t_stop = 14.4u",
]


def transient(corner, folder, header):
    run_deck("benches/recal.sp", folder, header, corner.netlist, timeout=60 * RUN_MINUTES)
    return read_raw(os.path.join(folder, "recal.raw"))[0]


def code_params(code):
    return [f".param code_in{k} = {(code >> k) & 1}" for k in range(buffer.BITS)]


def same_lines(first, second):
    """Header lines equal but for case, spacing and the writing of numbers
    (.temp 125.0 against .temp 125)."""
    def word(text):
        try:
            return f"{float(text):g}"
        except ValueError:
            return text

    def normal(lines):
        return [[word(text) for text in line.lower().split()] for line in lines if line.strip()]
    return normal(first) == normal(second)


def trim_blocks(figures):
    """Blocks holding only the trim figures, which the drift equation uses."""
    steps, zero, half, loop_gain = trim_figures(figures)
    return buffer.Blocks(
        steps_mv=steps, half_mv=half, zero_mv=zero, loop_gain=loop_gain, gain=0.0,
        decision_zero_mv=0.0, offset_sigma_mv=0.0, step_spread=np.zeros(buffer.BITS),
        trip_mv=0.0, trip_sigma_mv=0.0, kickback_mv=0.0, noise_mv=0.0,
    )


def trim_runs(corner, seed):
    """trim_step on this draw at 27 C, and on nominal devices at 27 C and at
    the run's temperature, for the model's drift of this draw."""
    def trim_step(name, header):
        return run_deck("benches/trim_step.sp", os.path.join(corner.folder, name), header,
                        corner.netlist)

    runs = {
        "draw": trim_step("trim_step_27c", corner.header_for(temp=TRIM_TEMP, seed=seed)),
        "cold": trim_step("trim_step_27c_nominal", corner.header_for(temp=TRIM_TEMP)),
    }
    if corner.temp == TRIM_TEMP:
        runs["hot"] = runs["cold"]
    else:
        runs["hot"] = trim_step("trim_step_nominal", corner.header_for())
    runs["reset"] = run_deck("benches/offset_reset.sp", os.path.join(corner.folder, "offset_reset"),
                             corner.header_for(seed=seed), corner.netlist)
    return runs


def model_drift(runs, code):
    """The model's drift for this draw trimmed to code at 27 C. The draw's own
    steps and zero come from trim_step on the same seed at 27 C, and the ratio
    between temperatures from the nominal trim_step at both."""
    cold, hot, own = trim_blocks(runs["cold"]), trim_blocks(runs["hot"]), trim_blocks(runs["draw"])
    part = buffer.Parts(
        zero_mv=np.array([own.zero_mv]), steps_mv=own.steps_mv[None, :],
        half_mv=np.array([own.half_mv]), trip_mv=np.zeros(1), noise_mv=np.zeros((1, buffer.BITS)),
    )
    codes = np.array([code])
    reset_code = np.array([1 << (buffer.BITS - 1)])
    return {
        "drift":        buffer.part_drift_mv(part, cold, hot, codes)[0],
        "residual":     buffer.residual_mv(part, cold, codes)[0],
        "reset":        need(runs["draw"], ["reset_mv"], "trim_step")[0],
        "reset_shift":  (buffer.search_offset(buffer.heat(part, cold, hot), reset_code)
                        - buffer.search_offset(part, reset_code))[0],
    }


def main():
    corner = Corner()
    seed = corner.seed or DRAW_SEED

    # The headers are rebuilt with the draw's seed, so rebuilding the run's own
    # must give it back unchanged.
    if not same_lines(corner.header_for(temp=corner.temp, seed=corner.seed),
                      corner.header_as_run()):
        raise BlockError("the header rebuilt for another temperature differs from the run's")

    # The operating-point decks need no code, so they run beside the transients.
    with ThreadPoolExecutor(max_workers=1) as pool:
        dc_runs = pool.submit(trim_runs, corner, seed)

        # ---- calibration at 27 C --------------------------------------------------
        header = corner.header_for(temp=TRIM_TEMP, seed=seed) + CALIBRATION
        trimmed = recal_post.calibration(
            transient(corner, os.path.join(corner.folder, "cal_27c"), header))
        code = int(trimmed["code"])
        if trimmed["final_code"] != code:
            raise BlockError(f"the code at 27 C moved from {code} to {trimmed['final_code']} "
                             "in normal mode")

        # ---- code loaded at the run's temperature, then cal -----------------------------
        figures = recal_post.recalibration(
            transient(corner, corner.folder, corner.header_for(seed=seed) + code_params(code)))
        if figures["code_loaded"] != code:
            raise BlockError(f"code_in {code} was loaded as {figures['code_loaded']}")
        runs = dc_runs.result()

    # ---- same draw at both temperatures ---------------------------------------------
    draw_check = need(runs["reset"], ["reset_mv"], "offset_reset")[0] - figures["offset_before_mv"]
    model = model_drift(runs, code)
    draw_check_27c = model["reset"] - trimmed["offset_before_mv"]
    if max(abs(draw_check), abs(draw_check_27c)) > DRAW_TOLERANCE_MV:
        raise BlockError(f"offset before trim differs from its operating point by "
                         f"{draw_check:.3g} mV and {draw_check_27c:.3g} mV at 27 C")

    # the same comparison at the reset code, where the code's steps weigh least
    reset_shift = figures["offset_before_mv"] - trimmed["offset_before_mv"]

    drift = figures["offset_loaded_mv"] - trimmed["residual_mv"]
    printed = {
        "residual_offset_mv":       figures["residual_offset_mv"],
        "residual_signed_mv":       figures["residual_signed_mv"],
        "drift_mv":                 abs(drift),
        "drift_signed_mv":          drift,
        "offset_loaded_mv":         figures["offset_loaded_mv"],
        "residual_27c_mv":          trimmed["residual_mv"],
        "code_27c":                 code,
        "code_recal":               figures["code_recal"],
        "code_change_normal":       figures["final_code"] - figures["code_recal"],
        "done_cycles_27c":          trimmed["done_cycles"],
        "load_done_cycles":         figures["load_done_cycles"],
        "cal_to_done_fall_cycles":  figures["cal_to_done_fall_cycles"],
        "done_cycles_recal":        figures["done_cycles_recal"],
        "range_flag":               figures["range_flag"],
        "range_loaded":             figures["range_loaded"],
        "offset_before_27c_mv":     trimmed["offset_before_mv"],
        "offset_before_mv":         figures["offset_before_mv"],
        "model_residual_27c_mv":    model["residual"],
        "model_drift_mv":           model["drift"],
        "drift_model_error_mv":     model["drift"] - drift,
        "reset_shift_mv":           reset_shift,
        "reset_shift_error_mv":     model["reset_shift"] - reset_shift,
        "draw_check_27c_mv":        draw_check_27c,
        "draw_check_mv":            draw_check,
        "draw_seed":                seed,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print("note: drift is the offset with the code of 27 C loaded, less the residual at 27 C; "
          "the model keeps the draw's VT mismatch and scales its steps by the nominal trim_step "
          "ratio between the two temperatures")
    print("note: reset_shift_mv is the change of the offset before trim from 27 C, and "
          "reset_shift_error_mv the model's less the transistors'")
    print("note: draw_check_* is the offset before trim at an operating point on the rebuilt "
          "header against the transient's record, at the run's temperature and at 27 C")
    if corner.temp == TRIM_TEMP:
        print("note: this corner runs at 27 C, so the drift is zero by construction; the "
              "figures show what two transients at one temperature leave")


if __name__ == "__main__":
    run(main, "recal")
