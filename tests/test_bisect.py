# ----------------------------------------------------------------------------
# test_bisect.py    bounded bisection on synthetic pass and fail
# ----------------------------------------------------------------------------

import pytest

from scarpad import ScarpadError
from scarpad.characterise.bisect import STEPS, bisect


def edge_at(edge, calls):
    def passes(value):
        calls.append(value)
        return value >= edge
    return passes


@pytest.mark.parametrize("edge", [-0.999, 0.0, 1.234, 2.999])
def test_edge_inside_the_interval_is_found(edge):
    calls = []
    tolerance = 4.0 / 2 ** STEPS
    found = bisect(edge_at(edge, calls), -1.0, 3.0, tolerance)
    assert edge <= found <= edge + tolerance
    assert len(calls) <= STEPS + 2


def test_edge_just_below_the_interval_is_reported_not_bounded():
    with pytest.raises(ScarpadError, match="never fails inside the interval"):
        bisect(edge_at(-1.001, []), -1.0, 3.0, 0.001)


def test_edge_just_above_the_interval_fails():
    with pytest.raises(ScarpadError, match="fails at the top of the interval"):
        bisect(edge_at(3.001, []), -1.0, 3.0, 0.001)


def test_a_function_that_never_fails_is_reported():
    with pytest.raises(ScarpadError, match="never fails inside the interval"):
        bisect(lambda value: True, -1.0, 3.0, 0.001)


def test_exhausted_step_count_fails():
    calls = []
    with pytest.raises(ScarpadError, match=f"after {STEPS} steps"):
        bisect(edge_at(0.5, calls), -1.0, 3.0, 4.0 / 2 ** (STEPS + 1))
    assert len(calls) == STEPS + 2


def test_empty_interval_fails():
    with pytest.raises(ScarpadError, match="empty interval"):
        bisect(edge_at(0.0, []), 1.0, 1.0, 0.001)
