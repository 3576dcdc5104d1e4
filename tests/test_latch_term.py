# ==============================================================================
# test_latch_term.py   Latch term of the drawn parts
# ==============================================================================

import numpy as np
import pytest

from model import buffer
from tests.test_model import ideal, one_part


def test_trip_point_is_divided_by_one_plus_gain():
    blocks = ideal(gain=99.0)
    parts = one_part(blocks, -20.3, trip_mv=5.0)
    assert buffer.latch_term_mv(parts, blocks)[0] == pytest.approx(0.05)
    parts = one_part(blocks, -20.3, trip_mv=-10.0)
    assert buffer.latch_term_mv(parts, blocks)[0] == pytest.approx(-0.1)


def test_tail_grows_with_the_trip_sigma():
    rng = np.random.default_rng(3)
    blocks = ideal(trip_sigma_mv=5.0, gain=100.0)
    term = np.abs(buffer.latch_term_mv(buffer.draw(blocks, 10_000, rng), blocks))
    # |N(0, 5 mV)| / 101: the 99.9 % point is 3.29 sigma, the mean sqrt(2/pi) sigma
    assert np.quantile(term, 0.999) == pytest.approx(3.29 * 5.0 / 101, rel=0.1)
    assert np.mean(term) == pytest.approx(0.798 * 5.0 / 101, rel=0.05)


def test_parts_yield_counts_the_parts_within_the_limit():
    # Offsets at code 000000 in steps of 0.5 mV, worked by hand: -20.3 ends on
    # code 20 at +0.2 steps, -5.6 on code 5 at -0.1 steps, +10 on code 0 at
    # +10.5 steps and -70 on code 63 at -6.5 steps, so two of four fail.
    blocks = ideal()
    offsets = [-20.3, -5.6, 10.0, -70.0]
    parts = buffer.Parts(
        zero_mv=np.array(offsets) * 0.5 + blocks.half_mv,
        steps_mv=np.tile(blocks.steps_mv, (4, 1)), half_mv=np.full(4, blocks.half_mv),
        trip_mv=np.zeros(4), noise_mv=np.zeros((4, buffer.BITS)),
    )
    share, residual = buffer.parts_yield(parts, blocks)
    assert share == pytest.approx(50.0)
    np.testing.assert_allclose(residual, [0.1, -0.05, 5.25, -3.25], atol=1e-9)
