"""Damaged case (tests/test_time_limits.py): a session's close given 20 s (positional)."""
import subprocess

p = subprocess.Popen(["ngspice", "-p", "bench.sp"], stdin=subprocess.PIPE)
p.stdin.close()
p.wait(20)
