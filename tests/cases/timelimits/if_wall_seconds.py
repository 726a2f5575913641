"""Damaged case (tests/test_time_limits.py): a recorded wall time turned into a verdict."""


def verdict(rec):
    if rec["wall_s"] > 900:
        return "FAIL"
    return "PASS"
