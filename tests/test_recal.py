# ==============================================================================
# test_recal.py   Cases for the recal and range figures
# ==============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from benches import range_post, recal_post
from measure import Plot, RawError
from model import buffer

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.2
STEP_S = 1e-9


# ---- synthetic records ------------------------------------------------------------

def level(time, edges):
    """A logic level that starts low and toggles at each edge, with 1 ns ramps."""
    value = np.zeros_like(time)
    now = 0
    for edge in edges:
        now = 1 - now
        value = np.where(time >= edge, np.clip((time - edge) / 1e-9, 0, 1) * (2 * now - 1)
                         * SUPPLY + (1 - now) * SUPPLY, value)
    return value


def record(stop, released, done_edges, codes, offsets, cal_edges=(), range_edges=()):
    """A record of the saved vectors. codes and offsets are lists of (time,
    value) from which each holds."""
    time = np.arange(0, stop + STEP_S / 2, STEP_S)
    vectors = {
        "time":     time,
        "v(vdd)":   np.full_like(time, SUPPLY),
        "v(rst_n)": level(time, [released]),
        "v(done)":  level(time, done_edges),
        "v(cal)":   level(time, cal_edges),
        "v(range)": level(time, range_edges),
        "v(vin)":   np.full_like(time, 0.8),
        "v(vcm)":   np.full_like(time, 0.8),
    }
    code = np.zeros(time.size, dtype=int)
    for when, value in codes:
        code[time >= when] = value
    for k in range(6):
        vectors[f"v(t{k})"] = SUPPLY * ((code >> k) & 1)
    offset = np.zeros_like(time)
    for when, value in offsets:
        offset[time >= when] = value
    vectors["v(out)"] = 0.8 + offset
    names = list(vectors)
    return Plot("case", "Transient Analysis", ["real"], names,
                np.column_stack([vectors[name] for name in names]))


def recal_record(stop=18.4e-6, cal=8.6e-6):
    # release at 6 us, code 30 loaded at 7.5 us, cal at 8.6 us, done falls at
    # 9.75 us and rises with code 29 at 17.0 us
    return record(
        stop, 6e-6, [7.5e-6, 9.75e-6, 17.0e-6],
        codes=[(0, 32), (7.5e-6, 30), (9.75e-6, 32), (17.0e-6, 29)],
        offsets=[(0, 1.1e-3), (7.5e-6, 0.3e-3), (9.75e-6, 5e-3), (17.0e-6, -0.1e-3)],
        cal_edges=[cal])


# ---- re-calibration ---------------------------------------------------------------

def test_recalibration_figures():
    figures = recal_post.recalibration(recal_record())
    assert figures["offset_before_mv"] == pytest.approx(1.1)
    assert figures["load_done_cycles"] == pytest.approx(3.0, abs=0.01)
    assert figures["offset_loaded_mv"] == pytest.approx(0.3)
    assert figures["code_loaded"] == 30
    assert figures["cal_to_done_fall_cycles"] == pytest.approx(2.3, abs=0.01)
    assert figures["done_cycles_recal"] == pytest.approx(14.5, abs=0.01)
    assert figures["residual_signed_mv"] == pytest.approx(-0.1)
    assert figures["residual_offset_mv"] == pytest.approx(0.1)
    assert figures["code_recal"] == 29
    assert figures["range_flag"] == 0


def test_cal_inside_the_loaded_window_fails():
    with pytest.raises(RawError, match="runs past"):
        recal_post.recalibration(recal_record(cal=7.9e-6))


def test_record_ending_before_the_residual_window_fails():
    with pytest.raises(RawError, match="runs past"):
        recal_post.recalibration(recal_record(stop=17.5e-6))


def test_done_that_never_falls_fails():
    plot = record(18.4e-6, 6e-6, [7.5e-6], codes=[(0, 32)], offsets=[(0, 0.0)],
                  cal_edges=[8.6e-6])
    with pytest.raises(RawError, match="falling"):
        recal_post.recalibration(plot)


def test_calibration_figures():
    plot = record(14.4e-6, 6e-6, [13.0e-6], codes=[(0, 32), (13.0e-6, 45)],
                  offsets=[(0, -2e-3), (13.0e-6, 0.2e-3)])
    figures = recal_post.calibration(plot)
    assert figures["offset_before_mv"] == pytest.approx(-2.0)
    assert figures["done_cycles"] == pytest.approx(14.0, abs=0.01)
    assert figures["residual_mv"] == pytest.approx(0.2)
    assert figures["code"] == 45
    assert figures["final_code"] == 45


# ---- range ------------------------------------------------------------------------

@pytest.mark.parametrize("code, distance", [(63, 0), (0, 0), (61, 2)])
def test_range_figures(code, distance):
    plot = record(13.6e-6, 6e-6, [13.0e-6], codes=[(0, 32), (13.0e-6, code)],
                  offsets=[(0, 40e-3)], range_edges=[13.0e-6] if distance == 0 else [])
    figures = range_post.figures(plot)
    assert figures["final_code"] == code
    assert figures["code_from_end"] == distance
    assert figures["range_flag"] == int(distance == 0)
    assert figures["offset_before_mv"] == pytest.approx(40.0)


# ---- drift of one part -------------------------------------------------------------

def trim_blocks(figures):
    return buffer.Blocks(
        steps_mv=figures["step_mv"] * 2.0 ** np.arange(buffer.BITS), half_mv=figures["half_mv"],
        zero_mv=figures["zero_mv"], loop_gain=1000.0, gain=100.0, decision_zero_mv=0.0,
        offset_sigma_mv=1.0, step_spread=np.full(buffer.BITS, 0.01), trip_mv=0.0,
        trip_sigma_mv=0.0, kickback_mv=0.0, noise_mv=0.0,
    )


def test_drift_of_one_part_by_hand():
    case = json.loads((CASES / "recal_drift.json").read_text())
    cold, hot = trim_blocks(case["cold"]), trim_blocks(case["hot"])
    part = buffer.Parts(
        zero_mv=np.array([case["part_zero_mv"]]),
        steps_mv=(cold.steps_mv * np.array(case["part_step_scale"]))[None, :],
        half_mv=np.array([cold.half_mv]), trip_mv=np.zeros(1),
        noise_mv=np.zeros((1, buffer.BITS)),
    )
    code = np.array([case["code"]])
    assert buffer.residual_mv(part, cold, code)[0] == pytest.approx(case["residual_27c_mv"])
    assert buffer.part_drift_mv(part, cold, hot, code)[0] == pytest.approx(case["drift_mv"])


def test_drift_of_drawn_parts():
    # every step grows by 1.3 and the zero falls by 4 mV, so each part drifts
    # by -4 mV plus 0.3 of the steps that its code sets
    cold = trim_blocks({"step_mv": 0.5, "half_mv": 0.25, "zero_mv": -16.0})
    hot = trim_blocks({"step_mv": 0.65, "half_mv": 0.325, "zero_mv": -20.0})
    drift = buffer.drift_mv(cold, hot, 200, np.random.default_rng(7))
    parts = buffer.draw(cold, 200, np.random.default_rng(7))
    code = buffer.search(parts, cold)
    expected = -4.0 + 0.3 * np.sum(buffer.bits(code) * parts.steps_mv, axis=-1)
    assert np.allclose(drift, expected)
