# ==============================================================================
# test_compose.py   Header parameters against a deck's own defaults
# ==============================================================================

import pytest

import model.blocks
from model.blocks import BlockError, compose


def deck_lines(header):
    return compose("benches/calibrate.sp", header, "/tmp/cells.spice").splitlines()


def test_header_value_replaces_the_default():
    lines = deck_lines([".param vdd=1.2", ".param t_release=20u"])
    releases = [line for line in lines if "t_release" in line and line.startswith(".param")]
    assert releases[0] == ".param t_release=20u"
    assert not any(line.replace(" ", "").startswith(".paramt_release=6u") for line in lines)
    # parameters built on it stay
    assert any(line.replace(" ", "").startswith(".paramt_step={t_release+8u}") for line in lines)


def test_default_stays_without_a_header_value():
    lines = deck_lines([".param vdd=1.2"])
    assert any(line.replace(" ", "").startswith(".paramt_release=6u") for line in lines)


def test_partly_set_line_fails(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("title\n.param t_release=6u t_other=1u\n.end\n")
    monkeypatch.setattr(model.blocks, "ROOT", str(tmp_path))
    with pytest.raises(BlockError):
        compose("deck.sp", [".param t_release=20u"], "/tmp/cells.spice")
