# ==============================================================================
# test_measure.py   Cases for the raw reader and the figure code
# ==============================================================================

import json
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from measure import (RawError, broken_loop_gain, open_loop, phase_margin, read_raw, settling_time,
                     tian_loop_gain, unity_gain, window_mean, worst, first_crossing)

CASES = Path(__file__).parent / "cases"


def load(name):
    return json.loads((CASES / name).read_text())


def write_binary_raw(path, names, columns):
    """Raw file in the layout that ngspice writes with filetype=binary."""
    points = len(columns[0])
    header = [
        "Title: test case",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    header.append("Binary:")
    blob = ("\n".join(header) + "\n").encode()
    rows = np.column_stack(columns).astype("<f8")
    path.write_bytes(blob + rows.tobytes())


# ---- raw reader ---------------------------------------------------------------

def test_binary_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_binary_raw(tmp_path / "a.raw", ["time", "v(out)"], [time, 2 * time])
    plot = read_raw(tmp_path / "a.raw")[0]
    assert np.allclose(plot["v(out)"], 2 * time)
    assert np.allclose(plot.scale, time)


def test_ascii_case():
    plot = read_raw(CASES / "ascii_ok.txt")[0]
    assert list(plot["v(out)"]) == [0.1, 0.2, 0.4]


def test_truncated_binary_raises(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_binary_raw(tmp_path / "a.raw", ["time", "v(out)"], [time, time])
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-20])
    with pytest.raises(RawError):
        read_raw(tmp_path / "cut.raw")


def test_truncated_ascii_raises(tmp_path):
    text = (CASES / "ascii_ok.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[: text.index(" 2\t")])
    with pytest.raises(RawError):
        read_raw(tmp_path / "cut.txt")


def test_garbled_header_raises():
    with pytest.raises(RawError):
        read_raw(CASES / "garbled_header.txt")


def test_garbled_binary_values_raise(tmp_path):
    time = np.linspace(0, 1e-6, 4)
    write_binary_raw(tmp_path / "a.raw", ["time", "v(out)"], [time, time])
    blob = bytearray((tmp_path / "a.raw").read_bytes())
    blob[-8:] = struct.pack("<d", math.nan)
    (tmp_path / "nan.raw").write_bytes(bytes(blob))
    with pytest.raises(RawError):
        read_raw(tmp_path / "nan.raw")


def test_missing_vector_raises(tmp_path):
    time = np.linspace(0, 1e-6, 4)
    write_binary_raw(tmp_path / "a.raw", ["time", "v(out)"], [time, time])
    with pytest.raises(RawError):
        read_raw(tmp_path / "a.raw")[0]["v(sense)"]


def test_empty_file_raises(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(tmp_path / "empty.raw")


# ---- settling -----------------------------------------------------------------

def first_order(case, tau, points=20001):
    time = np.linspace(0, case["stop_s"], points)
    step = case["final_v"] - case["initial_v"]
    rise = np.where(time < case["start_s"], 0.0,
                    1 - np.exp(-(time - case["start_s"]) / tau))
    return time, case["initial_v"] + step * rise


def test_first_order_settling_time():
    case = load("first_order_step.json")
    time, value = first_order(case, case["tau_s"])
    measured = settling_time(time, value, case["start_s"], case["stop_s"],
                             case["initial_v"], case["final_v"], case["tolerance"])
    assert measured == pytest.approx(case["settling_s"], rel=0.01)


def test_settling_time_tells_double_tau():
    case = load("first_order_step.json")
    time, value = first_order(case, 2 * case["tau_s"])
    measured = settling_time(time, value, case["start_s"], case["stop_s"],
                             case["initial_v"], case["final_v"], case["tolerance"])
    assert measured == pytest.approx(2 * case["settling_s"], rel=0.01)
    assert measured > 1.5 * case["settling_s"]


def test_falling_edge_settling_time():
    case = load("first_order_step.json")
    time, value = first_order(case, case["tau_s"])
    mirrored = case["initial_v"] + case["final_v"] - value
    measured = settling_time(time, mirrored, case["start_s"], case["stop_s"],
                             case["final_v"], case["initial_v"], case["tolerance"])
    assert measured == pytest.approx(case["settling_s"], rel=0.01)


def test_swapped_edge_raises():
    case = load("first_order_step.json")
    time, value = first_order(case, case["tau_s"])
    with pytest.raises(RawError):
        settling_time(time, value, case["start_s"], case["stop_s"],
                      case["final_v"], case["initial_v"], case["tolerance"])


def test_unsettled_window_raises():
    case = load("first_order_step.json")
    time, value = first_order(case, case["tau_s"])
    with pytest.raises(RawError):
        settling_time(time, value, case["start_s"], case["start_s"] + 3 * case["tau_s"],
                      case["initial_v"], case["final_v"], case["tolerance"])


def test_window_mean_and_crossing():
    time = np.linspace(0, 1, 101)
    assert window_mean(time, time, 0.2, 0.4) == pytest.approx(0.3)
    assert first_crossing(time, time, 0.55) == pytest.approx(0.55)
    with pytest.raises(RawError):
        first_crossing(time, time, 2.0)


# ---- Tian's method ----------------------------------------------------------------

def two_pole_runs(case, frequency):
    """Both injection runs on the loop, solved node by node."""
    s = 2j * np.pi * frequency
    a = case["a0"] / ((1 + s / (2 * np.pi * case["p1_hz"])) * (1 + s / (2 * np.pi * case["p2_hz"])))
    zo, zr = case["zo_ohm"], case["zr_ohm"]
    v_drive = np.empty_like(s)
    v_load = np.empty_like(s)
    i_probe = np.empty_like(s)
    for k, gain in enumerate(a):
        # unknowns: v_drive, v_load, probe current from drive to load side
        matrix = np.array([[1, gain, zo], [0, 1 / zr, -1], [-1, 1, 0]], dtype=complex)
        v_drive[k], v_load[k], _ = np.linalg.solve(matrix, [0, 0, 1])
        _, _, i_probe[k] = np.linalg.solve(matrix, [zo, 0, 0])
    return v_drive, v_load, i_probe


def test_tian_two_pole_phase_margin():
    case = load("two_pole_loop.json")
    frequency = np.logspace(2, 10, 801)
    loop = tian_loop_gain(*two_pole_runs(case, frequency))
    margin, crossover = phase_margin(frequency, loop)
    assert margin == pytest.approx(case["phase_margin_deg"], abs=0.2)
    assert crossover == pytest.approx(case["crossover_hz"], rel=0.01)


def test_tian_probe_sign_error_fails():
    case = load("two_pole_loop.json")
    frequency = np.logspace(2, 10, 801)
    v_drive, v_load, i_probe = two_pole_runs(case, frequency)
    wrong = tian_loop_gain(v_drive, v_load, -i_probe)
    try:
        margin, _ = phase_margin(frequency, wrong)
    except RawError:
        return
    assert abs(margin - case["phase_margin_deg"]) > 2.0


def test_tian_swapped_nodes_fail():
    case = load("two_pole_loop.json")
    frequency = np.logspace(2, 10, 801)
    v_drive, v_load, i_probe = two_pole_runs(case, frequency)
    wrong = tian_loop_gain(v_load, v_drive, i_probe)
    try:
        margin, _ = phase_margin(frequency, wrong)
    except RawError:
        return
    assert abs(margin - case["phase_margin_deg"]) > 2.0


# ---- open loop broken at sense ----------------------------------------------------

def one_pole_break(frequency, dc_gain, pole_hz):
    sense = np.ones_like(frequency, dtype=complex)
    out = -dc_gain / (1 + 1j * frequency / pole_hz) * sense
    return out, sense


def test_broken_loop_gain_and_ugf():
    frequency = np.logspace(-1, 9, 401)
    out, sense = one_pole_break(frequency, 2000.0, 10e3)
    gain = broken_loop_gain(out, sense)
    assert 20 * np.log10(abs(gain[0])) == pytest.approx(66.02, abs=0.01)
    crossover, _ = unity_gain(frequency, gain)
    assert crossover == pytest.approx(20e6, rel=0.01)


def test_broken_loop_gain_sign_error_fails():
    frequency = np.logspace(-1, 9, 401)
    out, sense = one_pole_break(frequency, 2000.0, 10e3)
    with pytest.raises(RawError):
        broken_loop_gain(-out, sense)


def test_broken_loop_gain_missing_drive_fails():
    frequency = np.logspace(-1, 9, 401)
    out, sense = one_pole_break(frequency, 2000.0, 10e3)
    with pytest.raises(RawError):
        broken_loop_gain(out, np.zeros_like(sense))


def test_open_loop_reads_dc_gain_at_the_first_point():
    frequency = np.logspace(-1, 9, 401)
    out, sense = one_pole_break(frequency, 2000.0, 10e3)
    _, dc_gain = open_loop(frequency, out, sense)
    assert dc_gain == pytest.approx(66.02, abs=0.01)


def test_open_loop_sweep_starting_high_fails():
    frequency = np.logspace(1, 9, 401)
    out, sense = one_pole_break(frequency, 2000.0, 10e3)
    with pytest.raises(RawError, match="above 1 Hz"):
        open_loop(frequency, out, sense)


# ---- worst case ---------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.31, 0.92], [0.92, 0.31]])
def test_worst_of_max_bound(values):
    assert worst(values, "max")[0] == 0.92


@pytest.mark.parametrize("values", [[61.5, 57.2], [57.2, 61.5]])
def test_worst_of_min_bound(values):
    assert worst(values, "min")[0] == 57.2


def test_worst_rejects_missing():
    with pytest.raises(ValueError):
        worst([1.0, float("nan")], "max")
    with pytest.raises(ValueError):
        worst([], "min")
