"""Damaged case (tests/test_time_limits.py): Timer imported by name."""
from threading import Timer


def watchdog(kill):
    Timer(120.0, kill).start()
