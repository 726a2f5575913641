"""Which netlist a cell is characterized on, and its port order."""
from __future__ import annotations

from pathlib import Path

from ..cells import CELLS as LAYOUTS, PREFIX
from ..checks import signoff
from ..tools import REPO


def has_layout(cell: str) -> bool:
    """Every registered cell has a generator, so it is characterized on its extraction."""
    return cell in LAYOUTS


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
