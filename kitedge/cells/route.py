"""li1 wiring helpers for cell generators (coordinates in um, cell coordinates).

Stable API (other cell generators import it):

    LI_W                      li1 wire width (li.width)
    li_box(cell, x0, y0, x1, y1)          any li1 rectangle (corners in any order)
    li_h(cell, x0, x1, y)                 horizontal li1 wire of width LI_W centred on y
    li_v(cell, x, y0, y1)                 vertical li1 wire of width LI_W centred on x
    li_path(cell, pts)                    L-shaped chains: li_h/li_v between successive
                                          points (each segment axis-parallel), square ends
    pin(cell, net, col, row)              li1 square LI_W x LI_W on the pin-grid point
                                          (pin_x(col), pin_y(row)) + li1_pin shape + li1_label
                                          text; connect a wire to it yourself
    poly_contact(cell, cx, cy, gx0, gx1, li="v") -> DBox of the li1 pad
                                          licon centred on (cx, cy), poly pad around it
                                          (licon.enc_poly / licon.enc_poly_end) stretched in x
                                          to cover the gate finger [gx0, gx1], npc
                                          (npc.enc_polycont), li1 pad with li.enc_licon_end
                                          on the y sides (li="v", 0.17 wide) or x sides ("h")
    mcon_rail(cell, x, y)                 mcon centred on (x, y) (e.g. a strap to a rail)
    via_stack(cell, x, y)                 mcon + met1 + via + met2 on a li1 point (x, y)
    m2(cell, x0, y0, x1, y1)              met2 wire of met2.width from one point to another
                                          (axis-parallel)
    li_label_at(cell, text) -> (x, y)     where the li1 label `text` sits
    top_row_bridge(cell, net, a, b)       met2 from li1 point a up to the top pin row, along
                                          it, down to li1 point b (via stacks on both); the
                                          top run is a met2 pin of `net`
"""
from __future__ import annotations

import klayout.db as db

from ..rules import RULES
from ..template import H, T, box, label, pin_x, pin_y

LI_W = RULES["li.width"]


def _r(v: float) -> float:
    return round(v, 6)


def li_box(cell: db.Cell, x0, y0, x1, y1) -> db.DBox:
    b = db.DBox(_r(min(x0, x1)), _r(min(y0, y1)), _r(max(x0, x1)), _r(max(y0, y1)))
    box(cell, "li1", b.left, b.bottom, b.right, b.top)
    return b


def li_h(cell: db.Cell, x0, x1, y) -> db.DBox:
    h = LI_W / 2
    return li_box(cell, min(x0, x1) - h, y - h, max(x0, x1) + h, y + h)


def li_v(cell: db.Cell, x, y0, y1) -> db.DBox:
    h = LI_W / 2
    return li_box(cell, x - h, min(y0, y1) - h, x + h, max(y0, y1) + h)


def li_path(cell: db.Cell, pts) -> None:
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if abs(ya - yb) < 1e-9:
            li_h(cell, xa, xb, ya)
        elif abs(xa - xb) < 1e-9:
            li_v(cell, xa, ya, yb)
        else:
            raise ValueError(f"li_path segment {(xa, ya)} -> {(xb, yb)} is not axis-parallel")


def pin(cell: db.Cell, net: str, col: int, row: int) -> db.DBox:
    x, y = pin_x(col), pin_y(row)
    h = LI_W / 2
    b = li_box(cell, x - h, y - h, x + h, y + h)
    box(cell, "li1_pin", b.left, b.bottom, b.right, b.top)
    label(cell, "li1_label", net, x, y)
    return b


def poly_contact(cell: db.Cell, cx, cy, gx0, gx1, li: str = "v") -> db.DBox:
    c = RULES["licon.size"] / 2
    box(cell, "licon1", _r(cx - c), _r(cy - c), _r(cx + c), _r(cy + c))
    ex, ey = RULES["licon.enc_poly"], RULES["licon.enc_poly_end"]
    box(cell, "poly", _r(min(cx - c - ex, gx0)), _r(cy - c - ey), _r(max(cx + c + ex, gx1)), _r(cy + c + ey))
    n = RULES["npc.enc_polycont"]
    box(cell, "npc", _r(cx - c - n), _r(cy - c - n), _r(cx + c + n), _r(cy + c + n))
    e = RULES["li.enc_licon_end"]
    if li == "v":
        return li_box(cell, cx - c, cy - c - e, cx + c, cy + c + e)
    return li_box(cell, cx - c - e, cy - c, cx + c + e, cy + c)


def mcon_rail(cell: db.Cell, x, y) -> None:
    c = RULES["mcon.size"] / 2
    box(cell, "mcon", _r(x - c), _r(y - c), _r(x + c), _r(y + c))


def via_stack(cell: db.Cell, x, y):
    """mcon + via on a li1 point (x, y): met1 and met2 CS + 2 end-enclosures wide in x, the
    least the cuts allow in y (clear of the VGND rail for a pin on row 1). Returns the met2
    half sizes (x, y)."""
    c, v = RULES["mcon.size"] / 2, RULES["via.size"] / 2
    box(cell, "mcon", _r(x - c), _r(y - c), _r(x + c), _r(y + c))
    hy = max(c + RULES["met1.enc_mcon"], v + RULES["via.enc_met1"])
    hx = max(c + RULES["met1.enc_mcon_end"], v + RULES["via.enc_met1_end"])
    box(cell, "met1", _r(x - hx), _r(y - hy), _r(x + hx), _r(y + hy))
    box(cell, "via", _r(x - v), _r(y - v), _r(x + v), _r(y + v))
    hy2, hx2 = v + RULES["met2.enc_via"], v + RULES["met2.enc_via_end"]
    box(cell, "met2", _r(x - hx2), _r(y - hy2), _r(x + hx2), _r(y + hy2))
    return hx2, hy2


def m2(cell: db.Cell, x0, y0, x1, y1) -> None:
    w = RULES["met2.width"] / 2
    box(cell, "met2", _r(min(x0, x1) - w), _r(min(y0, y1) - w), _r(max(x0, x1) + w),
        _r(max(y0, y1) + w))


def li_label_at(cell: db.Cell, text: str) -> tuple[float, float]:
    """Position (um) of the li1 label `text`."""
    ly = cell.layout()
    for s in cell.shapes(ly.layer(*RULES.layer("li1_label"))).each():
        if s.is_text() and s.text.string == text:
            return s.dtext.x, s.dtext.y
    raise KeyError(text)


def top_row_bridge(cell: db.Cell, net: str, a, b) -> None:
    """met2 from the li1 point a up to the top pin row, along it, down to the li1 point b,
    with a via stack on each. A stack covers a li1 pin with met1 / met2, so the router
    could not land on that li1: the top run is a met2 pin of `net` (with its label)."""
    (xa, ya), (xb, yb) = a, b
    y_top = pin_y(round((H - T("track_pitch")) / T("track_pitch")) - 1)
    via_stack(cell, xa, ya)
    via_stack(cell, xb, yb)
    m2(cell, xa, ya, xa, y_top)
    m2(cell, xa, y_top, xb, y_top)
    m2(cell, xb, y_top, xb, yb)
    w = RULES["met2.width"] / 2
    box(cell, "met2_pin", _r(min(xa, xb) - w), _r(y_top - w), _r(max(xa, xb) + w), _r(y_top + w))
    label(cell, "met2_label", net, _r((xa + xb) / 2), _r(y_top))
