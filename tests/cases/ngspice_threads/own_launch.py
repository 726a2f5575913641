"""Damaged case of tests/test_ngspice_threads.py::test_static_scan_flags_an_own_launch:
a module that launches ngspice itself, beside the kit's init file but without one thread.
The static scan must flag every line marked FLAG."""
import shutil
import subprocess

from kitedge.tools import pdk_file, tool


def run(work, deck):
    shutil.copyfile(pdk_file("libs.tech/combined/spinit"), work / ".spiceinit")     # FLAG
    subprocess.run([tool("ngspice"), "-b", deck], cwd=work)                       # FLAG
    subprocess.run(["ngspice", "-b", deck], cwd=work)                             # FLAG
