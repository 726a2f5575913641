"""Guard rings: a closed tap ring around a clear box, licons along each side, li1 over it.

kind "p": p+ tap ring with psdm (in substrate). kind "n": n+ tap ring with nsdm, and an
nwell covering the ring and everything inside it (the ring is the well's tap).
The ring's inner edge lies on `box` (um); its width is the minimum that holds a licon
with half a licon spacing each side (as tap.py). Cell origin = layout origin, so the
ring lands where `box` says.
"""
from __future__ import annotations

import klayout.db as db

from ..rules import RULES
from .common import box as put, cuts_1d, fmt, half, new_cell, r, region, um
from .tap import grow_to_width


def ring_width() -> float:
    return (r("licon.size") + 2 * half(r("licon.space"))) * RULES.dbu_um


def guard_ring(layout: db.Layout, box: db.DBox, kind: str = "p", name: str | None = None) -> db.Cell:
    if kind not in ("p", "n"):
        raise ValueError(f"guard ring kind '{kind}' not 'p' or 'n'")
    inner = db.Box(um(box.left), um(box.bottom), um(box.right), um(box.top))
    imp = "psdm" if kind == "p" else "nsdm"
    # The implant ring's hole must itself be legal (nsd.2/psd.2 spacing across it).
    hole = r(f"{imp}.space") + 2 * r(f"{imp}.enc_tap")
    if min(inner.width(), inner.height()) < hole:
        raise ValueError(f"guard ring box {box} narrower than {hole * RULES.dbu_um:g} um "
                         f"({imp}.space across the ring + 2 x {imp}.enc_tap)")
    name = name or f"kx_{kind}ring_{fmt(box.left)}_{fmt(box.bottom)}_{fmt(box.right)}_{fmt(box.top)}"
    if layout.has_cell(name) and name.startswith("kx_"):
        return layout.cell(name)
    cell = new_cell(layout, name)
    t = um(ring_width())
    outer = inner.enlarged(t, t)
    ring = db.Region(outer) - db.Region(inner)
    region(cell, "tap", ring)
    region(cell, "li1", ring)
    s, sp, m = r("licon.size"), r("licon.space"), half(r("licon.space"))
    # bottom/top rows span the full outer width; left/right columns only between them
    for y in (outer.bottom, inner.top):
        for x in cuts_1d(outer.left, outer.right, s, sp, r("licon.enc_tap")):  # licon.7 at the corners
            put(cell, "licon1", db.Box(x, y + m, x + s, y + m + s))
    for x in (outer.left, inner.right):
        for y in cuts_1d(inner.bottom, inner.top, s, sp, m):
            put(cell, "licon1", db.Box(x + m, y, x + m + s, y + s))
    e = r(f"{imp}.enc_tap")
    region(cell, imp, db.Region(outer.enlarged(e, e)) - db.Region(inner.enlarged(-e, -e)))
    if kind == "n":
        put(cell, "nwell", grow_to_width(outer.enlarged(r("nwell.enc_ntap"), r("nwell.enc_ntap")), r("nwell.width")))
    return cell
