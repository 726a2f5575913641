"""Damaged case (tests/test_time_limits.py): a tool run killed after 600 s."""
import subprocess

cp = subprocess.run(["magic", "-dnull", "run.tcl"], capture_output=True, text=True, timeout=600)
