# ==============================================================================
# test_plots.py   Cases for the datasheet plot helpers
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# ---- trim code ----------------------------------------------------------------

def test_trim_code_from_six_bits():
    # 45 = 101101, then 0 and 63, t0 is the LSB
    levels = {0: [1, 0, 1], 1: [0, 0, 1], 2: [1, 0, 1], 3: [1, 0, 1], 4: [0, 0, 1], 5: [1, 0, 1]}
    bits = [1.2 * np.array(levels[k], dtype=float) for k in range(6)]
    assert list(plots.trim_code(bits, 0.6)) == [45, 0, 63]


def test_trim_code_needs_six_bits():
    with pytest.raises(plots.PlotError):
        plots.trim_code([np.zeros(3)] * 5, 0.6)


# ---- post.log figures ------------------------------------------------------------

def test_read_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("residual_signed_mv = -0.0635\noffset_before_mv = 1.5e-1\n"
                   "note: offset_before_mv is read at the reset code\n")
    figures = plots.read_figures(log)
    assert figures == {"residual_signed_mv": -0.0635, "offset_before_mv": 0.15}
    with pytest.raises(plots.PlotError, match="final_code"):
        plots.figure(figures, "final_code", log)


def test_sample_folders_in_numeric_order(tmp_path):
    for name in ["tt", "tt_sample_10", "tt_sample_2", "tt_sample_1", "slow_sample_1"]:
        (tmp_path / name).mkdir()
    names = [folder.name for folder in plots.sample_folders(tmp_path, "tt")]
    assert names == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    with pytest.raises(plots.PlotError):
        plots.sample_folders(tmp_path, "fast")


# ---- missing and unreadable inputs ----------------------------------------------------

def test_missing_residuals_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="residuals.csv is missing"):
        plots.model_residual(tmp_path / "spec")


def test_residuals_need_their_header(tmp_path):
    path = tmp_path / "residuals.csv"
    path.write_text("residual\n0.1\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_residuals(path)
    path.write_text("residual_mv\n0.1\n-0.25\n")
    assert list(plots.read_residuals(path)) == [0.1, -0.25]


def test_missing_tree_exits_non_zero(tmp_path, capsys):
    assert plots.main(["plots.py", str(tmp_path / "none"), str(tmp_path / "out")]) == 1
    assert "spec is missing" in capsys.readouterr().err
