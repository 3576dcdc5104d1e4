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
    # the 99.9 % point of |N(0, 5 mV)| / 101 is 3.29 sigma
    assert np.quantile(term, 0.999) == pytest.approx(3.29 * 5.0 / 101, rel=0.1)
    assert np.max(term) >= np.quantile(term, 0.999)


def test_parts_yield_matches_a_fresh_draw():
    blocks = ideal(zero_mv=-31.25 * 0.5, trip_sigma_mv=3.0)
    drawn = buffer.draw(blocks, 500, np.random.default_rng(7))
    given, given_residual = buffer.parts_yield(drawn, blocks)
    fresh, fresh_residual = buffer.calibration_yield(blocks, 500, np.random.default_rng(7))
    assert given == fresh
    np.testing.assert_array_equal(given_residual, fresh_residual)
