"""Damaged case (tests/test_time_limits.py): pytest started with a per-test time limit."""
import pytest

pytest.main(["-n", "2", "--timeout=300", "tests"])
