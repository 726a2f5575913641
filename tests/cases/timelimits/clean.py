"""Clean case (tests/test_time_limits.py): times recorded as figures, simulation times
compared, waits without a limit. Nothing here may be flagged; no timeout decides here."""
import subprocess
import threading
import time


def run(cmd, rec):
    t0 = time.time()
    cp = subprocess.run(cmd, capture_output=True, text=True)
    rec["wall_s"] = round(time.time() - t0, 1)           # a figure for reports/times.md
    rec["rc"] = cp.returncode
    return cp


def poll(stop, reads):
    while not stop():
        reads.append(1)
        time.sleep(0.002)                               # how often, not how long


def crossing(ts, vs, t_now, half):
    for t, v in zip(ts, vs):
        if t > t_now and v > half:                      # simulation time (ns), not wall time
            return t
    return None


p = subprocess.Popen(["true"])
p.wait()
th = threading.Thread(target=lambda: None)
th.start()
th.join()
names = ", ".join(["a", "b"])
d = {"x": 1}.get("y", 0)
report = f"Wall time {12.5 / 60:.1f} min."
