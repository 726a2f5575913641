"""Damaged case (tests/test_time_limits.py): an interval timer."""
import signal

signal.setitimer(signal.ITIMER_REAL, 30.0)
