import math

import pytest

from utdrip.compare.grade import digit

STEP = 1e-6


@pytest.mark.parametrize("limit, inner, outer", [(0.1, 5, 6), (0.3, 6, 7), (0.5, 7, 8), (0.7, 8, 9)])
def test_boundaries(limit, inner, outer):
    assert digit(1.0 + limit - STEP, 1.0) == inner
    assert digit(1.0 + limit, 1.0) == inner
    assert digit(1.0 + limit + STEP, 1.0) == outer
    assert digit(1.0 - limit + STEP, 1.0) == 10 - inner
    assert digit(1.0 - limit, 1.0) == 10 - inner
    assert digit(1.0 - limit - STEP, 1.0) == 10 - outer


def test_rounding_at_ten_percent():
    assert (1.1 - 1.0) / 1.0 > 0.1
    assert digit(1.1, 1.0) == 5
    assert digit(0.9, 1.0) == 5
    assert digit(1.1e-12, 1.0e-12) == 5


def test_far_off():
    assert digit(14.0, 1.0) == 9
    assert digit(0.01, 1.0) == 1


@pytest.mark.parametrize("measured, shipped", [(1.0, 0.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_bad_input(measured, shipped):
    with pytest.raises(ValueError):
        digit(measured, shipped)
