# ----------------------------------------------------------------------------
# test_char_search.py    bracketed secant search of a boundary
# ----------------------------------------------------------------------------

import math

import pytest

from char import search

CROSSING = 0.137


def saturating(offset):
    """Capture margin of a latch: a steep slope that saturates at both rails."""
    return max(-0.5, min(0.5, (offset - CROSSING) * 40.0))


def smooth(offset):
    return math.tanh((offset - CROSSING) * 3.0)


# --------------------------------------------------------------- finding ---

@pytest.mark.parametrize("run", [saturating, smooth])
@pytest.mark.parametrize("first, second", [(-1.0, 2.0), (2.0, -1.0)])
def test_finds_the_crossing_from_either_order(run, first, second):
    found = search.boundary(run, first, second, 1e-3, 30)
    assert found.value >= CROSSING
    assert found.value - CROSSING <= 1e-3
    assert found.failing <= CROSSING
    assert found.runs == len(found.points)


def test_falling_margin_is_found_too():
    found = search.boundary(lambda offset: -smooth(offset), -1.0, 2.0, 1e-3, 30)
    assert found.value <= CROSSING <= found.value + 1e-3


def test_negative_offsets_are_reached():
    found = search.boundary(lambda offset: offset + 0.55, -3.0, 1.0, 1e-3, 30)
    assert found.value == pytest.approx(-0.55, abs=1e-3)


def test_secant_beats_bisection_on_a_straight_margin():
    """Bisection needs 14 runs here. A run on the crossing itself counts as failing."""
    found = search.boundary(lambda offset: offset - CROSSING, -1.0, 2.0, 1e-3, 30)
    assert found.runs <= 8


# -------------------------------------------------------------- refusals ---

@pytest.mark.parametrize("first, second", [(0.5, 2.0), (2.0, 0.5), (-2.0, -1.0)])
def test_bracket_without_sign_change_fails(first, second):
    with pytest.raises(search.SearchError, match="no sign change"):
        search.boundary(saturating, first, second, 1e-3, 30)


def test_failed_run_fails_the_search():
    def broken(offset):
        return None if offset > 0.5 else saturating(offset)

    with pytest.raises(search.SearchError, match="no margin"):
        search.boundary(broken, -1.0, 2.0, 1e-3, 30)


def test_run_that_raises_is_not_caught():
    def crashed(offset):
        raise RuntimeError("ngspice exit status 1")

    with pytest.raises(RuntimeError, match="exit status"):
        search.boundary(crashed, -1.0, 2.0, 1e-3, 30)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.2"])
def test_margin_that_is_no_finite_number_fails(value):
    with pytest.raises(search.SearchError, match="no margin"):
        search.boundary(lambda offset: value, -1.0, 2.0, 1e-3, 30)


def test_undecided_search_fails_at_its_run_limit():
    """This bracket needs exactly 12 runs to reach 1e-3."""
    with pytest.raises(search.SearchError, match="after 11 runs"):
        search.boundary(saturating, -1.0, 2.0, 1e-3, 11)
    assert search.boundary(saturating, -1.0, 2.0, 1e-3, 12).runs == 12


@pytest.mark.parametrize("first, second, tolerance", [(1.0, 1.0, 1e-3), (-1.0, 2.0, 0.0)])
def test_degenerate_requests_fail(first, second, tolerance):
    with pytest.raises(search.SearchError):
        search.boundary(saturating, first, second, tolerance, 30)
