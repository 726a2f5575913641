"""Damaged case (tests/test_time_limits.py): tests/test_flow.py's old 15-minute assertion."""


def test_runtime(res):
    assert res["_elapsed"] < 15 * 60
