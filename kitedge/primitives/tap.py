"""Substrate (p+) and well (n+) taps: a tap rectangle with a licon array and li1 over it.

Origin: lower-left corner of the tap (65/44) rectangle, which spans (0,0)-(w,h).
li1 covers exactly the tap rectangle, so taps abut edge to edge into one strip:
licons keep half a licon spacing from the left/right edges (so abutted neighbours
stay licon.space apart) and licon.enc_tap (licon.7) from the top/bottom edges.
"""
from __future__ import annotations

import klayout.db as db

from ..rules import RULES
from .common import half, box, check_min, cuts_1d, fmt, new_cell, r, um


def tap_licons(x0: int, y0: int, x1: int, y1: int) -> list[db.Box]:
    """Licons in a tap box; along x half a spacing from the ends, along y licon.enc_tap."""
    s = r("licon.size")
    xs = cuts_1d(x0, x1, s, r("licon.space"), half(r("licon.space")))
    ys = cuts_1d(y0, y1, s, r("licon.space"), r("licon.enc_tap"))
    return [db.Box(x, y, x + s, y + s) for x in xs for y in ys]


def min_tap_size() -> tuple[float, float]:
    """Smallest (w, h) in um that holds one licon."""
    s = r("licon.size")
    return ((s + 2 * half(r("licon.space"))) * RULES.dbu_um, (s + 2 * r("licon.enc_tap")) * RULES.dbu_um)


def _tap(layout: db.Layout, w: float, h: float, kind: str, name: str | None) -> db.Cell:
    W, H = um(w), um(h)
    mw, mh = min_tap_size()
    check_min(W, um(mw), "tap width", "licon.space")
    check_min(H, um(mh), "tap height", "licon.enc_tap")
    check_min(W, r("tap.width"), "tap width", "tap.width")
    name = name or f"kx_{kind}tap_w{fmt(w)}_h{fmt(h)}"
    if name and layout.has_cell(name) and name.startswith("kx_"):
        return layout.cell(name)
    cell = new_cell(layout, name)
    t = db.Box(0, 0, W, H)
    box(cell, "tap", t)
    for c in tap_licons(0, 0, W, H):
        box(cell, "licon1", c)
    box(cell, "li1", t)
    if kind == "p":
        box(cell, "psdm", t.enlarged(r("psdm.enc_tap"), r("psdm.enc_tap")))
    else:
        box(cell, "nsdm", t.enlarged(r("nsdm.enc_tap"), r("nsdm.enc_tap")))
        box(cell, "nwell", grow_to_width(t.enlarged(r("nwell.enc_ntap"), r("nwell.enc_ntap")), r("nwell.width")))
    box(cell, "stdcell", cell.bbox())
    return cell


def grow_to_width(b: db.Box, minw: int) -> db.Box:
    """Grow a box symmetrically (on grid) until both sides reach minw."""
    dx = half(max(0, minw - b.width()))
    dy = half(max(0, minw - b.height()))
    return b.enlarged(dx, dy)


def substrate_tap(layout: db.Layout, w: float, h: float, name: str | None = None) -> db.Cell:
    """p+ tap to the substrate (VNB): tap + psdm + licons + li1, no well."""
    return _tap(layout, w, h, "p", name)


def well_tap(layout: db.Layout, w: float, h: float, name: str | None = None) -> db.Cell:
    """n+ tap to the nwell (VPB): tap + nsdm + licons + li1, inside its own nwell."""
    return _tap(layout, w, h, "n", name)
