"""Which netlist a cell is characterized on, and its port order."""
from __future__ import annotations

import subprocess
from pathlib import Path

from ..cells import CELLS as LAYOUTS, PREFIX
from ..checks import signoff
from ..tools import REPO


def _git_ok(*args: str) -> bool:
    return subprocess.run(["git", "-C", str(REPO), *args], capture_output=True).returncode == 0


def has_layout(cell: str) -> bool:
    """The cell has a layout that has landed: registered in the committed kitedge.cells and
    its generator module committed and unmodified. A layout still being made in the work
    tree (registered or edited but not committed) is not used: the schematic is."""
    if cell not in LAYOUTS:
        return False
    mod = f"kitedge/cells/{LAYOUTS[cell][0]}.py"
    head = subprocess.run(["git", "-C", str(REPO), "show", "HEAD:kitedge/cells/__init__.py"],
                          capture_output=True, text=True).stdout
    return (f'"{cell}"' in head and _git_ok("ls-files", "--error-unmatch", mod)
            and _git_ok("diff", "--quiet", "HEAD", "--", mod))


def netlist(cell: str, corner: str) -> tuple[Path, list[str], str]:
    """(spice file, ports from its .subckt line, source note)."""
    sub = PREFIX + cell
    if has_layout(cell):
        sp = signoff.extract(cell, parasitics=True, tag=f"liberty_{corner}")
        src = "Magic-extracted netlist with parasitic capacitances (ext2spice cthresh 0)"
    else:
        sp = REPO / "schematics" / f"{cell}.spice"
        src = "hand schematic schematics/%s.spice (no layout yet: no parasitics)" % cell
    ports = signoff.ports(sp, sub)
    if not ports:
        raise RuntimeError(f"no .subckt {sub} in {sp}")
    return sp, ports, src
