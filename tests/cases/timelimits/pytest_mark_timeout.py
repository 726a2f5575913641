"""Damaged case (tests/test_time_limits.py): a test failed after 900 s by pytest-timeout."""
import pytest


@pytest.mark.timeout(900)
def test_block():
    assert True
