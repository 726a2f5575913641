"""Minimum legal array pitch of a primitive, from the rule table.

For a candidate pitch p the cell and its copy shifted by p are checked layer by layer:
conductors and cuts must keep their spacing (never touch: that would short or merge
devices); implants, wells, npc and markers may overlap (they merge) but the merged
shape must still meet its spacing/width rule. The smallest such p on grid is returned.
"""
from __future__ import annotations

import klayout.db as db

from ..rules import RULES
from .common import grid, li, r

# layer -> (spacing rule, may merge with the neighbour's copy)
SPACING = {
    "diff": ("diff.space", False), "tap": ("difftap.space", False), "poly": ("poly.space", False),
    "licon1": ("licon.space", False), "li1": ("li.space", False), "mcon": ("mcon.space", False),
    "met1": ("met1.space", False), "via": ("via.space", False), "met2": ("met2.space", False),
    "via2": ("via2.space", False), "met3": ("met3.space", False), "via3": ("via3.space", False),
    "met4": ("met4.space", False), "via4": ("via4.space", False), "met5": ("met5.space", False),
    "nsdm": ("nsdm.space", True), "psdm": ("psdm.space", True), "hvtp": ("hvtp.space", True),
    "nwell": ("nwell.space", True), "npc": ("npc.space", True), "stdcell": (None, True),
}
WIDTH = {"nsdm": "nsdm.width", "psdm": "psdm.width", "hvtp": "hvtp.width", "nwell": "nwell.width", "npc": "npc.width"}
# (layer, other layer, rule): spacing between a shape and the neighbour's other-layer shape
CROSS = [("diff", "tap", "difftap.space"), ("poly", "diff", "poly.space_diff"), ("poly", "tap", "poly.space_tap")]


def _legal(regs: dict[str, db.Region], d: db.Vector) -> bool:
    for lay, (rule, merge) in SPACING.items():
        a = regs.get(lay)
        if a is None or a.is_empty():
            continue
        b = a.moved(d)
        if not merge:
            if a.interacting(b).count() or not a.separation_check(b, r(rule)).is_empty():
                return False
        else:
            m = (a + b).merged()
            if rule and not m.space_check(r(rule)).is_empty():
                return False
            if lay in WIDTH and not m.width_check(r(WIDTH[lay])).is_empty():
                return False
    for la, lb, rule in CROSS:
        a, b = regs.get(la), regs.get(lb)
        if a is None or b is None or a.is_empty() or b.is_empty():
            continue
        if not a.separation_check(b.moved(d), r(rule)).is_empty() or \
                not b.separation_check(a.moved(d), r(rule)).is_empty():
            return False
    return True


def min_pitch(cell: db.Cell, axis: str = "x") -> float:
    """Smallest on-grid pitch (um) at which copies of `cell` along `axis` are legal."""
    ly = cell.layout()
    regs = {lay: db.Region(cell.begin_shapes_rec(li(ly, lay))) for lay in SPACING}
    bb = cell.bbox()
    size = bb.width() if axis == "x" else bb.height()
    g = grid()
    for p in range(g, size + max(r(s) for s, _ in SPACING.values() if s) + g, g):
        if _legal(regs, db.Vector(p, 0) if axis == "x" else db.Vector(0, p)):
            return round(p * RULES.dbu_um, 6)
    raise AssertionError("no legal pitch found")  # unreachable: the bbox + max spacing is legal
