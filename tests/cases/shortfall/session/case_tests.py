"""Copied as tests/test_case.py into a temporary session by tests/test_shortfall.py."""
import pytest


def test_plain():
    assert 1 + 1 == 2


@pytest.mark.shortfall("figure-not-met")
def test_figure_not_met():
    measured, goal = 1.66, 1.3
    assert measured <= goal


@pytest.mark.shortfall("figure-now-met")
def test_figure_listed_but_passes():
    assert 1.2 <= 1.3


@pytest.mark.shortfall("figure-broken-test")
def test_figure_broken_test():
    raise RuntimeError("the bench itself broke")


@pytest.mark.shortfall("figure-met-earlier")
def test_figure_met_earlier_passes():
    assert True


@pytest.mark.shortfall("figure-met-earlier-2")
def test_figure_met_earlier_fails_again():
    assert 2 <= 1


@pytest.mark.shortfall("no-such-row")
def test_unknown_row():
    assert True


def test_named_by_a_row_without_marker():
    assert True


@pytest.mark.shortfall("figure-wrong-test")
def test_marker_row_names_other_test():
    assert False
