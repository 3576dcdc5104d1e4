# ==============================================================================
# calibrate.py   Calibration run and the model's code for its draw
# ==============================================================================

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure.post import run
from model import buffer
from model.bench import trim_figures
from model.blocks import FIGURE, BlockError, Corner, need, run_deck

CALIBRATE_MINUTES = 9
PERIOD_S = 500e-9


def transient(corner):
    """The whole buffer from power-up to normal mode, and its figures."""
    run_deck("benches/calibrate.sp", corner.folder, corner.header_as_run(), corner.netlist,
             timeout=60 * CALIBRATE_MINUTES)
    post = subprocess.run([sys.executable, "-m", "benches.calibrate_post"], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=corner.folder))
    with open(os.path.join(corner.folder, "post.log"), "w") as log:
        log.write(post.stdout + post.stderr)
    if post.returncode != 0:
        raise BlockError(f"calibrate_post failed: {post.stderr.strip()}")
    sys.stdout.write(post.stdout)
    figures = {}
    for line in post.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = [float(match.group(2))]
    return figures


def integration_gain(figures, steps):
    """Integration gain from the first two integrations. Their trial codes
    differ by at least one bit, so the offsets differ by several steps, known
    from the draw's own bit steps, and a few uV of error in either offset
    hardly moves the figure."""
    first, second, code_1, code_2 = need(
        figures, ["first_slope_v_per_us", "second_slope_v_per_us", "first_trial_code",
                  "second_trial_code"], "calibrate_post")
    bits = [((int(code_2) >> k) & 1) - ((int(code_1) >> k) & 1) for k in range(buffer.BITS)]
    offset_change_mv = float(np.dot(bits, steps))
    return (second - first) * 1e6 * PERIOD_S / (offset_change_mv * 1e-3)


def draw_runs(corner):
    """trim_step and latch_offset on the same netlist and seed as the
    transient, which gives the same mismatch."""
    draw = run_deck("benches/trim_step.sp", os.path.join(corner.folder, "trim_step"),
                    corner.header_as_run(), corner.netlist)
    # seven bisection steps put the trip point within 1 mV, about 0.02 steps
    # once divided by the integration gain
    latch = run_deck("benches/latch_offset.sp", os.path.join(corner.folder, "latch_offset"),
                     corner.header_for() + [".param search_steps = 7"], corner.netlist)
    return draw, latch


def model_code(draw, latch, figures):
    """The model's final code for this draw. The draw's own DAC steps come from
    trim_step, and its raw offset from the offset before trim that the
    transient recorded."""
    steps, _, half, loop_gain = trim_figures(draw)
    reset = need(draw, ["reset_mv"], "trim_step")[0]
    trip, kickback = need(latch, ["offset_mv", "kick_out_mv"], "latch_offset")
    before = need(figures, ["offset_before_mv"], "calibrate_post")[0]
    gain = integration_gain(figures, steps)
    print(f"integration_gain = {gain:.6g}")

    # The record is taken at code 100000 with th low, so the offset at code
    # 000000 with th high is the record less bit 5 plus the half step.
    blocks = buffer.Blocks(
        steps_mv=steps, half_mv=half, zero_mv=before - steps[5] + half, loop_gain=loop_gain,
        gain=gain, decision_zero_mv=0.0, offset_sigma_mv=0.0, step_spread=np.zeros(buffer.BITS),
        trip_mv=trip, trip_sigma_mv=0.0, kickback_mv=kickback, noise_mv=0.0,
    )
    parts = buffer.Parts(
        zero_mv=np.array([blocks.zero_mv]), steps_mv=steps[None, :], half_mv=np.array([half]),
        trip_mv=np.array([trip]), noise_mv=np.zeros((1, buffer.BITS)),
    )
    return int(buffer.search(parts, blocks)[0]), reset - before, parts, blocks


def main():
    corner = Corner()

    # the model's decks need nothing from the transient, so they run beside it
    with ThreadPoolExecutor(max_workers=1) as pool:
        runs = pool.submit(draw_runs, corner)
        figures = transient(corner)
        draw, latch = runs.result()
    final_code = int(need(figures, ["final_code"], "calibrate_post")[0])
    code, draw_check, parts, blocks = model_code(draw, latch, figures)

    # how far below its upper code boundary the transistors' code left the
    # search offset, in steps (0 to 1 where the search ended right)
    margin = -buffer.search_offset(parts, np.array([final_code]))[0] / buffer.step_mv(blocks)
    print(f"model_code = {code}")
    print(f"code_error_lsb = {abs(code - final_code)}")
    print(f"boundary_margin_lsb = {margin:.6g}")
    print(f"draw_check_mv = {draw_check:.6g}")
    print("note: the model takes the latch trip point of the nominal devices at this corner and "
          "no decision offset of the open loop (a few uV in integrate); draw_check_mv is the "
          "offset before trim at DC on the same draw against the transient's record")


if __name__ == "__main__":
    run(main, "calibrate")
