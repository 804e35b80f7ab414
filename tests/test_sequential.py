import pytest

from wirecode.char import sequential


def _counting(boundary):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= boundary
    return passes, calls


def test_search_finds_boundary_within_resolution():
    passes, calls = _counting(0.123)
    found = sequential.search(passes, -0.1, 0.2, 0.1, "case")
    assert 0.123 <= found <= 0.123 + 0.3 / 2 ** sequential.STEPS
    assert len(calls) == 2 + sequential.STEPS


def test_search_widens_low_end_a_bounded_count():
    reachable = -0.1 - (sequential.WIDENINGS - 1) * 0.1 + 0.01
    passes, _ = _counting(reachable)
    assert sequential.search(passes, -0.1, 0.2, 0.1, "case") >= reachable
    passes, _ = _counting(reachable - 0.1)
    with pytest.raises(sequential.SearchError, match="case: passes even at"):
        sequential.search(passes, -0.1, 0.2, 0.1, "case")


def test_search_widens_high_end_a_bounded_count():
    reachable = 0.2 + (sequential.WIDENINGS - 1) * 0.2 - 0.01
    passes, _ = _counting(reachable)
    assert sequential.search(passes, -0.1, 0.2, 0.1, "case") >= reachable
    passes, _ = _counting(reachable + 0.2)
    with pytest.raises(sequential.SearchError, match="case: fails even at"):
        sequential.search(passes, -0.1, 0.2, 0.1, "case")


def test_ramp_points_are_centred():
    points = sequential.centred(2.0, 0.06, True)
    (start, low), (stop, high) = points
    assert (low, high) == (0, 1)
    assert (start + stop) / 2 == pytest.approx(2.0)
    assert stop - start == pytest.approx(0.1)
