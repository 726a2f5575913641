"""Damaged case: every forbidden way to skip a test or expect it to fail, once each.
tests/test_shortfall.py::test_no_skip_or_xfail_outside_the_list must find exactly these."""
import pytest
from pytest import importorskip, skip  # noqa: F401
from unittest import SkipTest, skipIf  # noqa: F401

np = pytest.importorskip("numpy")


@pytest.mark.skip(reason="no")
def test_a():
    pass


@pytest.mark.skipif(True, reason="no")
def test_b():
    pass


@pytest.mark.xfail(strict=True)
def test_c():
    assert False


def test_d():
    pytest.skip("no")
    pytest.xfail("no")
    raise SkipTest("no")
