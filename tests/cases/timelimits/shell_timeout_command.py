"""Damaged case (tests/test_time_limits.py): the coreutils timeout command around a tool."""
import subprocess

subprocess.run(["timeout", "1800", "make", "block"])
subprocess.run("timeout 600 ngspice -b deck.sp", shell=True)
