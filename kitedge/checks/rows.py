"""Placement contexts for sign-off: a cell between TAPs, and abutment arrays.

All placements are on the template's site grid; row 2 is flipped in y so the two
rows share the VPWR rail, as the placer does.
"""
from __future__ import annotations

import klayout.db as db

from ..cells import PREFIX, build
from ..template import H, SITE, T, width_of


def _place(top: db.Cell, cell: db.Cell, x: float, y_row: int, mirror_x=False) -> float:
    """Place `cell` at x in row y_row (0 = normal, 1 = flipped onto row 0's VPWR); return its width."""
    w = width_of(cell)
    if y_row == 0:
        t = db.DTrans(db.DTrans.M90, db.DVector(x + w, 0)) if mirror_x else db.DTrans(db.DVector(x, 0))
    else:   # flipped: y -> 2H - y (M0 mirrors about the x axis); with mirror_x also x -> -x (R180)
        t = db.DTrans(db.DTrans.R180, db.DVector(x + w, 2 * H)) if mirror_x else db.DTrans(db.DTrans.M0, db.DVector(x, 2 * H))
    top.insert(db.DCellInstArray(cell.cell_index(), t))
    return w


def _layout(layout: db.Layout | None) -> db.Layout:
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    return layout


def _cells(layout: db.Layout, names) -> dict[str, db.Cell]:
    """The library cells, built into `layout` once: one already there is reused, so many
    placements can share one layout (one DRC run checks them all: signoff.drc_contexts)."""
    out = {}
    for n in names:
        if n not in out:
            out[n] = layout.cell(PREFIX + n) or build(n, layout)
    return out


def row(names: list[str], top_name: str = "ROW", layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """One row of cells abutted left to right (names from the library, "~X" = X mirrored in x)."""
    ly = _layout(layout)
    cells = _cells(ly, [n.lstrip("~") for n in names])
    top = ly.create_cell(top_name)
    x = 0.0
    for n in names:
        x += _place(top, cells[n.lstrip("~")], x, 0, mirror_x=n.startswith("~"))
    return ly, top


def between_taps(name: str, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    return row(["TAP", name, "TAP"], f"{name}_between_taps", layout)


def with_taps(names: list[str], layout: db.Layout) -> list[str]:
    """`names` with a TAP inserted wherever the gap since the last TAP would pass the
    template's tap_gap_sites (as a placer's tapcell step does)."""
    limit = T("tap_gap_sites") * SITE + 1e-6
    out, gap = ["TAP"], 0.0
    for n in names:
        w = width_of(_cells(layout, [n.lstrip("~")])[n.lstrip("~")]) if n.lstrip("~") != "TAP" else 0.0
        if n == "TAP":
            gap = 0.0
        elif gap + w > limit:
            out.append("TAP")
            gap = 0.0
        out.append(n)
        gap += w
    return out + ["TAP"]


def abutment_array(name: str, neighbours: list[str] = (), layout: db.Layout | None = None,
                   top_name: str | None = None) -> tuple[db.Layout, db.Cell]:
    """Two rows sharing VPWR: TAP | C | C | ~C | ~C | neighbours | TAP, row 2 flipped in y,
    with TAPs added where the row would pass the tap spacing."""
    ly = _layout(layout)
    seq = with_taps([name, name, "~" + name, "~" + name, *neighbours], ly)
    cells = _cells(ly, [n.lstrip("~") for n in seq])
    top = ly.create_cell(top_name or f"{name}_array")
    for r in (0, 1):
        x = 0.0
        for n in seq:
            x += _place(top, cells[n.lstrip("~")], x, r, mirror_x=n.startswith("~"))
    return ly, top
