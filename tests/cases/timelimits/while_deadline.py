"""Damaged case (tests/test_time_limits.py): polling for a result until a deadline."""
import time
from pathlib import Path

limit = time.monotonic() + 300
while not Path("out.txt").exists() and time.monotonic() < limit:
    time.sleep(1)
