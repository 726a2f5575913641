"""Damaged case (tests/test_time_limits.py): the process interrupted after 60 s."""
import signal

signal.alarm(60)
