"""Damaged case (tests/test_time_limits.py): the timer that killed a soft-error session mid-run."""
import subprocess
import threading

p = subprocess.Popen(["ngspice", "-b", "mc.sp"])
timer = threading.Timer(3600, p.kill)
timer.start()
p.wait()
timer.cancel()
