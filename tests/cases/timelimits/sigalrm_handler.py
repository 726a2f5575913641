"""Damaged case (tests/test_time_limits.py): a handler that fails the run when the alarm rings."""
import signal


def too_slow(signum, frame):
    raise RuntimeError("too slow")


signal.signal(signal.SIGALRM, too_slow)
