"""Damaged case (tests/test_time_limits.py): a run helper that takes a time limit."""
import subprocess


def run_tcl(script, cwd, timeout=600):
    return subprocess.run(["magic", script], cwd=cwd)
