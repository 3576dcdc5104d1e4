# ==============================================================================
# test_model.py   Calibration model and its block-run plumbing
# ==============================================================================

import numpy as np
import pytest

from model import buffer
from model.bench import upper_sigma, window_rms_mv
from model.blocks import BlockError, Corner, compose, need

STEP = 0.5


def ideal(**change):
    values = dict(
        steps_mv=STEP * 2.0 ** np.arange(buffer.BITS), half_mv=STEP / 2, zero_mv=0.0,
        loop_gain=1000.0, gain=100.0, decision_zero_mv=0.0, offset_sigma_mv=1.0,
        step_spread=np.full(buffer.BITS, 0.01), trip_mv=0.0, trip_sigma_mv=0.0,
        kickback_mv=0.0, noise_mv=0.0,
    )
    values.update(change)
    return buffer.Blocks(**values)


def one_part(blocks, search_zero_steps, trip_mv=0.0):
    """A part whose offset at code 000000 during the search is given in steps."""
    return buffer.Parts(
        zero_mv=np.array([search_zero_steps * STEP + blocks.half_mv]),
        steps_mv=blocks.steps_mv[None, :], half_mv=np.array([blocks.half_mv]),
        trip_mv=np.array([trip_mv]), noise_mv=np.zeros((1, buffer.BITS)),
    )


# ---- search ---------------------------------------------------------------------

def test_worked_case_ends_on_code_20_and_centres_after_done():
    blocks = ideal()
    part = one_part(blocks, -20.3)
    code = buffer.search(part, blocks)
    assert code[0] == 20
    assert buffer.search_offset(part, code)[0] == pytest.approx(-0.3 * STEP)
    assert buffer.residual_mv(part, blocks, code)[0] == pytest.approx(0.2 * STEP)


@pytest.mark.parametrize("steps, expected", [(-70.0, 63), (+3.0, 0), (-0.01, 0), (-63.5, 63)])
def test_search_clamps_at_both_ends(steps, expected):
    blocks = ideal()
    assert buffer.search(one_part(blocks, steps), blocks)[0] == expected


def test_latch_trip_is_divided_by_the_integration_gain():
    blocks = ideal()
    # 0.02 steps below the boundary of code 20: a trip of 5 mV is 0.05 mV at
    # the input with G = 100, more than the 0.01 mV margin
    assert buffer.search(one_part(blocks, -20.02), blocks)[0] == 20
    assert buffer.search(one_part(blocks, -20.02, trip_mv=-5.0), blocks)[0] == 19
    assert buffer.search(one_part(ideal(gain=1000.0), -20.02, trip_mv=-5.0),
                         ideal(gain=1000.0))[0] == 20


def test_finite_loop_gain_leaves_step_over_one_plus_a():
    blocks = ideal(loop_gain=99.0)
    part = one_part(blocks, -20.0)
    code = buffer.search(part, blocks)
    at_vcm = buffer.residual_mv(part, blocks, code)[0]
    assert buffer.residual_mv(part, blocks, code, vin_step_v=0.1)[0] == pytest.approx(at_vcm - 1.0)


# ---- sweep, yield and drift -----------------------------------------------------

def test_sweep_stays_within_half_a_step():
    raw_steps, residual = buffer.raw_sweep(ideal())
    assert len(raw_steps) == 401
    assert raw_steps[0] == pytest.approx(-4) and raw_steps[-1] == pytest.approx(4)
    assert np.max(np.abs(residual)) <= 0.5 * STEP + 1e-9
    assert np.max(np.abs(residual)) > 0.45 * STEP


def test_yield_falls_when_bit_5_steers_the_wrong_way():
    rng = np.random.default_rng(1)
    middle = -31.25 * STEP
    good, _ = buffer.calibration_yield(ideal(zero_mv=middle), 2000, rng)
    steps = STEP * 2.0 ** np.arange(buffer.BITS)
    steps[5] = -steps[5]
    bad, _ = buffer.calibration_yield(ideal(zero_mv=middle, steps_mv=steps), 2000,
                                      np.random.default_rng(1))
    assert good == 100.0
    assert bad < 50.0


def test_drift_follows_the_correction():
    cold = ideal(offset_sigma_mv=0.0, step_spread=np.zeros(buffer.BITS), zero_mv=-16.0)
    hot = ideal(steps_mv=cold.steps_mv * 1.3, half_mv=cold.half_mv * 1.3, zero_mv=-16.0)
    drift = buffer.drift_mv(cold, hot, 4, np.random.default_rng(0))
    code = buffer.search(buffer.draw(cold, 4, np.random.default_rng(0)), cold)
    assert code[0] == 32
    # 32 steps of correction, 16 mV, grow by 30 %
    assert drift[0] == pytest.approx(0.3 * 16.0)


# ---- block figures ---------------------------------------------------------------

def test_upper_sigma_lies_above_the_sample_sigma_and_narrows():
    values = np.array([1.0, -1.0, 2.0, -2.0, 0.5, -0.5, 1.5, -1.5])
    assert upper_sigma(values) > np.std(values, ddof=1) * 1.4
    many = np.random.default_rng(3).standard_normal(4000)
    assert upper_sigma(many) == pytest.approx(1.0, rel=0.06)


def test_window_noise_of_a_flat_density():
    # a flat 10 nV/rtHz through one 500 ns integration: 10n * sqrt(1 / 2T)
    frequency = np.linspace(0, 2e9, 2_000_001)
    density = np.full_like(frequency, 10e-9)
    assert window_rms_mv(frequency, density) == pytest.approx(0.01, rel=0.01)


def test_need_names_the_missing_figure():
    figures = {"bit0_mv": [0.5], "level": [1, 2, 3]}
    assert need(figures, ["bit0_mv"], "trim_step") == [0.5]
    assert need(figures, ["level"], "trimdac_block", index=0) == [1]
    with pytest.raises(BlockError, match="printed no half_mv"):
        need(figures, ["half_mv"], "trim_step")
    with pytest.raises(BlockError, match="fewer than"):
        need(figures, ["bit0_mv"], "trim_step", index=3)


def test_corner_needs_signoff_environment():
    with pytest.raises(BlockError, match="SIGNOFF_CORNER"):
        Corner(environ={})


def test_header_switches_mismatch_seed_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerDIO.lib dio_ss\n"
                      ".option seed=1\n.temp -40\n.param vdd=1.08\n")
    corner = Corner(environ={"SIGNOFF_CORNER": "slow", "SIGNOFF_DIR": str(tmp_path),
                             "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice",
                             "SIGNOFF_TEMP": "-40"})
    drawn = corner.header_for(temp=125, seed=7)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in drawn
    assert ".lib /kit/cornerDIO.lib dio_ss" in drawn
    assert ".option seed=7" in drawn and ".temp 125" in drawn
    assert ".lib /kit/cornerMOSlv.lib mos_ss" in corner.header_for()


def test_compose_expands_project_includes():
    deck = compose("benches/trim_step.sp", [".temp 27"], "/tmp/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("mostly-null trim_step")
    assert lines[1] == ".temp 27" and lines[2] == ".include /tmp/cells.spice"
    assert ".subckt core" in deck and "ip/core.spice" not in deck
