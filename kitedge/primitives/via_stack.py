"""Via stacks: the metals from `bottom` to `top`, each a w x h rectangle, with every cut
layer between them arrayed to fill it.

Origin: lower-left corner of the w x h rectangle. Layers: poly, li1, met1 .. met5
(poly -> li1 uses licon1 with npc over it). Each cut array keeps, on all four sides,
the larger end-enclosure of the metals below and above it (conservative: the
directional rules then hold whichever way the stack is wired).
"""
from __future__ import annotations

import klayout.db as db

from ..rules import RULES
from .common import box, check_min, cuts_1d, fmt, new_cell, r, um

STACK = ["poly", "li1", "met1", "met2", "met3", "met4", "met5"]
# cut between STACK[i] and STACK[i+1]: (layer, size, space, enclosure rules)
CUTS = [
    ("licon1", "licon.size", "licon.space", ["licon.enc_poly_end", "li.enc_licon_end"]),
    ("mcon", "mcon.size", "mcon.space", ["met1.enc_mcon_end"]),
    ("via", "via.size", "via.space", ["via.enc_met1_end", "met2.enc_via_end"]),
    ("via2", "via2.size", "via2.space", ["via2.enc_met2_end", "met3.enc_via2"]),
    ("via3", "via3.size", "via3.space", ["via3.enc_met3_end", "met4.enc_via3"]),
    ("via4", "via4.size", "via4.space", ["via4.enc_met4", "met5.enc_via4"]),
]
WIDTH = {"poly": "poly.width", "li1": "li.width", "met1": "met1.width", "met2": "met2.width",
         "met3": "met3.width", "met4": "met4.width", "met5": "met5.width"}
AREA = {"li1": "li.area", "met1": "met1.area", "met2": "met2.area", "met3": "met3.area",
        "met4": "met4.area", "met5": "met5.area"}


def via_stack(layout: db.Layout, bottom: str, top: str, w: float, h: float, name: str | None = None) -> db.Cell:
    for lay in (bottom, top):
        if lay not in STACK:
            raise ValueError(f"via_stack layer '{lay}' not one of {STACK}")
    i, j = STACK.index(bottom), STACK.index(top)
    if j <= i:
        raise ValueError(f"via_stack needs bottom below top, got {bottom} -> {top}")
    W, H = um(w), um(h)
    for lay in STACK[i:j + 1]:
        check_min(min(W, H), r(WIDTH[lay]), f"{lay} side", WIDTH[lay])
        if lay in AREA and W * H * RULES.dbu_um ** 2 < RULES[AREA[lay]] - 1e-9:
            raise ValueError(f"{lay} area {w * h:g} um2 below {RULES[AREA[lay]]} um2 (rule {AREA[lay]})")
    name = name or f"kx_via_{bottom}_{top}_w{fmt(w)}_h{fmt(h)}"
    if layout.has_cell(name) and name.startswith("kx_"):
        return layout.cell(name)
    plan = []
    for k in range(i, j):
        cut, size, space, encs = CUTS[k]
        m = max(r(e) for e in encs)
        xs = cuts_1d(0, W, r(size), r(space), m)
        ys = cuts_1d(0, H, r(size), r(space), m)
        if not xs or not ys:
            need = (r(size) + 2 * m) * RULES.dbu_um
            raise ValueError(f"via_stack {w}x{h} um holds no {cut}: needs {need:g} um per side ({size} + {'/'.join(encs)})")
        plan.append((cut, r(size), xs, ys))
    cell = new_cell(layout, name)
    full = db.Box(0, 0, W, H)
    for lay in STACK[i:j + 1]:
        box(cell, lay, full)
    for cut, s, xs, ys in plan:
        for x in xs:
            for y in ys:
                box(cell, cut, db.Box(x, y, x + s, y + s))
        if cut == "licon1":  # poly contact: npc over the licons (licon.15)
            e = r("npc.enc_polycont")
            box(cell, "npc", db.Box(xs[0] - e, ys[0] - e, xs[-1] + s + e, ys[-1] + s + e))
    return cell
