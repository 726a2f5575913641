"""The 12-track row template: cell frame, rails, wells, implants and pin grid.

Every cell is `frame(layout, name, n_sites)` plus its devices. Coordinates in um,
origin at the bottom-left of the prBoundary; VGND on the bottom edge, VPWR on the
top edge, nwell above `nwell_edge`.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import yaml

from ..rules import RULES, RuleTableError

_T = yaml.safe_load(Path(__file__).with_name("template.yaml").read_text())


def T(name: str):
    try:
        return _T[name]
    except KeyError:
        raise RuleTableError(f"template.yaml has no entry '{name}'") from None


H = T("row_height")
SITE = T("site_width")
PITCH_Y = T("track_pitch")
assert abs(H - T("tracks") * PITCH_Y) < 1e-9, "row height must be tracks x track pitch"


def L(layout: db.Layout, name: str) -> int:
    return layout.layer(*RULES.layer(name))


def box(cell: db.Cell, layer: str, x1, y1, x2, y2) -> None:
    """Insert a rectangle given in um."""
    cell.shapes(L(cell.layout(), layer)).insert(db.DBox(x1, y1, x2, y2))


def label(cell: db.Cell, layer: str, text: str, x, y) -> None:
    cell.shapes(L(cell.layout(), layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pin_x(col: int) -> float:
    """x of vertical li1 pin track `col` (0.46 um grid, site centres)."""
    return round(SITE / 2 + col * SITE, 6)


def pin_y(row: int) -> float:
    """y of horizontal li1 pin track `row` (0.34 um grid, track centres)."""
    return round(PITCH_Y / 2 + row * PITCH_Y, 6)


def rails(cell: db.Cell, width: float) -> None:
    """met1 VGND/VPWR rails centred on the edges, li1 rails under them strapped by mcons."""
    rw = T("rail_width") / 2
    li = RULES["li.width"] / 2
    ct = RULES["mcon.size"] / 2
    for y, net in ((0.0, "VGND"), (H, "VPWR")):
        box(cell, "met1", 0, y - rw, width, y + rw)
        box(cell, "met1_pin", 0, y - rw, width, y + rw)
        label(cell, "met1_label", net, width / 2, y)
        box(cell, "li1", 0, y - li, width, y + li)
        n = round(width / SITE)
        for k in range(n):   # one mcon per site, centred: abutting cells keep the same pitch
            x = pin_x(k)
            box(cell, "mcon", x - ct, y - ct, x + ct, y + ct)


def frame(layout: db.Layout, name: str, n_sites: int, implants: str | None = "logic") -> db.Cell:
    """A new cell `n_sites` wide with boundary, areaid.standardc, rails, nwell and body pins.

    implants: "logic" = nsdm below / psdm above the nwell edge (n-fets low, p-fets high);
              "tap"   = the reverse (p+ substrate tap low, n+ well tap high); None = none.
    """
    if n_sites < 1:
        raise ValueError(f"cell {name}: width must be at least one site, got {n_sites}")
    cell = layout.create_cell(name)
    w = round(n_sites * SITE, 6)
    e = T("nwell_edge")
    box(cell, "prboundary", 0, 0, w, H)
    box(cell, "stdcell", 0, 0, w, H)
    box(cell, "nwell", 0, e, w, H + T("nwell_top_ext"))
    # body pins: VPB on the nwell, VNB on the substrate
    box(cell, "nwell_pin", 0, e, w, H)
    label(cell, "nwell_label", "VPB", w / 2, (e + H) / 2)
    box(cell, "pwell_pin", 0, 0, w, e)
    label(cell, "pwell_label", "VNB", w / 2, e / 2)
    if implants:
        lo, hi = ("nsdm", "psdm") if implants == "logic" else ("psdm", "nsdm")
        box(cell, lo, 0, 0, w, e)
        box(cell, hi, 0, e, w, H)
    rails(cell, w)
    return cell


def width_of(cell: db.Cell) -> float:
    return cell.dbbox_per_layer(L(cell.layout(), "prboundary")).width()
