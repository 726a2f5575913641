"""Run an external tool (Magic, KLayout, netgen, OpenROAD, OpenSTA, Icarus) without a clock.

A run is bounded by the work it is given, never by a timeout. A tool that dies is
reported as such: killed by a signal -> ToolDied naming the tool, the run folder and the
signal; a non-zero exit is left to the caller, which knows whether that tool's status
means anything (netgen and KLayout exit 0 with violations). ngspice goes through
kitedge.spice instead. Every run holds one of the worker's slots (kitedge.share) while it
runs: no test starts more tool processes at once than its share of the cores.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import share
from .tools import ToolError, exit_text

__all__ = ["ToolDied", "exit_text", "run"]


class ToolDied(ToolError):
    """A tool killed by a signal (out of memory, killed by hand, ...)."""


def run(cmd: list[str], where: Path | str, **kw) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, capture_output=True, text=True, **kw); `where` is the run
    folder (or the input) named when the tool dies. Raises ToolDied on a signal."""
    kw.setdefault("capture_output", True)
    # no terminal to fall back on: a batch script that stops early (Magic after a Tcl
    # error) meets end of input at its prompt and exits, rather than waiting on ours
    kw.setdefault("stdin", subprocess.DEVNULL)
    kw.setdefault("text", True)
    with share.slot():
        cp = subprocess.run(cmd, **kw)
    if cp.returncode < 0:
        args = " ".join(map(str, cmd[1:]))
        raise ToolDied(f"{Path(str(cmd[0])).name} {exit_text(cp.returncode)} in {where} "
                       f"(arguments: {args[:300]})")
    return cp
