# ==============================================================================
# test_chop.py   Cases for the chopped-output figures
# ==============================================================================

import numpy as np
import pytest

from measure import RawError, chopped

STEP = 1e-9
HALF = 500e-9
FIRST = 250e-9
SUPPLY = 1.2


def record(average, ripple, tau, stop=4.25e-6, invert=False, early=0.0):
    """out - vin of a chopped follower: average plus ripple in phase 0, minus
    ripple in phase 1, reached exponentially after each edge. The output may
    start to move a little before the phase crosses mid-supply."""
    time = np.arange(0, stop + STEP / 2, STEP)
    edges = np.arange(FIRST, stop, HALF)
    level = np.full_like(time, average + ripple)
    phase = np.zeros_like(time)
    for k, edge in enumerate(edges):
        high = k % 2 == 0
        new = average - ripple if high else average + ripple
        old = average + ripple if high else average - ripple
        moved = time >= edge - early
        level = np.where(moved, new + (old - new) * np.exp(-(time - edge + early) / tau), level)
        phase = np.where(time >= edge, SUPPLY if high else 0.0, phase)
    if invert:
        phase = SUPPLY - phase
    return time, level, phase


def test_known_square_wave():
    average, ripple, tau = 40e-6, 0.3e-3, 20e-9
    time, error, phase = record(average, ripple, tau)
    figures = chopped(time, error, phase, SUPPLY / 2, 0.2e-6, 4.2e-6)
    assert figures.periods == 3
    assert figures.residual == pytest.approx(average, abs=0.5e-6)
    # each half period loses 2 * ripple * tau of its area to the edge
    assert figures.ripple == pytest.approx(ripple * (1 - 2 * tau / HALF), rel=2e-3)
    assert figures.settling == pytest.approx(tau * np.log(2 * ripple / 1e-4), rel=0.02)


def test_output_moving_before_the_edge_still_settles():
    time, error, phase = record(0.0, 0.3e-3, 20e-9, early=2e-9)
    figures = chopped(time, error, phase, SUPPLY / 2, 0.2e-6, 4.2e-6)
    assert figures.settling == pytest.approx(20e-9 * np.log(6.0) - 2e-9, rel=0.05)


def test_factor_of_two_in_tau_shows():
    time, error, phase = record(0.0, 0.3e-3, 40e-9)
    figures = chopped(time, error, phase, SUPPLY / 2, 0.2e-6, 4.2e-6)
    assert figures.settling == pytest.approx(40e-9 * np.log(6.0), rel=0.02)


def test_phase_sign_sets_ripple_sign():
    time, error, phase = record(0.0, 0.3e-3, 20e-9, invert=True)
    figures = chopped(time, error, phase, SUPPLY / 2, 0.2e-6, 4.2e-6)
    assert figures.ripple < 0
    assert figures.phase1 > figures.phase0


def test_residual_sign_kept():
    time, error, phase = record(-70e-6, 0.2e-3, 10e-9)
    figures = chopped(time, error, phase, SUPPLY / 2, 0.2e-6, 4.2e-6)
    assert figures.residual == pytest.approx(-70e-6, abs=0.5e-6)


def test_too_few_edges_fail():
    time, error, phase = record(0.0, 0.3e-3, 20e-9)
    with pytest.raises(RawError):
        chopped(time, error, phase, SUPPLY / 2, 0.2e-6, 0.8e-6)


def test_stuck_phase_fails():
    time, error, phase = record(0.0, 0.3e-3, 20e-9)
    with pytest.raises(RawError):
        chopped(time, error, np.zeros_like(phase), SUPPLY / 2, 0.2e-6, 4.2e-6)


def test_slow_output_reads_long():
    time, error, phase = record(0.0, 0.3e-3, 400e-9)
    figures = chopped(time, error, phase, SUPPLY / 2, 0.2e-6, 4.2e-6)
    assert figures.settling > 250e-9


def test_drifting_output_takes_whole_half_period():
    time, error, phase = record(0.0, 0.3e-3, 20e-9)
    # 2 uV/ns that restarts at each edge, so no half period ever holds still
    since = np.mod(time - FIRST, HALF)
    figures = chopped(time, error + 2e-6 * since * 1e9, phase, SUPPLY / 2, 0.2e-6, 4.2e-6)
    assert figures.settling == pytest.approx(HALF, rel=5e-3)


def test_garbled_values_fail():
    time, error, phase = record(0.0, 0.3e-3, 20e-9)
    error[1000] = np.nan
    with pytest.raises(RawError):
        chopped(time, error, phase, SUPPLY / 2, 0.2e-6, 4.2e-6)


def test_truncated_record_fails():
    time, error, phase = record(0.0, 0.3e-3, 20e-9)
    with pytest.raises(RawError):
        chopped(time, error[:-10], phase, SUPPLY / 2, 0.2e-6, 4.2e-6)
