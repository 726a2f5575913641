"""Damaged case (tests/test_time_limits.py): a run failed when the clock says it took long."""
import time

t0 = time.time()
if time.time() - t0 > 600:
    raise RuntimeError("bench took too long")
