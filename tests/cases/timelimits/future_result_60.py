"""Damaged case (tests/test_time_limits.py): a worker's result given up after 60 s."""
from concurrent.futures import ThreadPoolExecutor

with ThreadPoolExecutor(2) as ex:
    fut = ex.submit(sum, [1, 2])
    value = fut.result(60)
