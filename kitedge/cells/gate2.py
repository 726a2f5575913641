"""NAND2 / NOR2: two shared poly columns, B left and A right (A at the output side).

NAND2: n  VGND | B | N1 | A | Y      NOR2: n  VGND | B | Y  | A | VGND
       p  VPWR | B | Y  | A | VPWR         p  VPWR | B | P1 | A | Y
The inner series node is left uncontacted; Y is an li1 Z from the middle strip of one
row to the right strip of the other. B is contacted on a poly arm left of its gate,
A on an arm right of its gate, each clear of Y and of the cell edge (npc half spacing).
"""
from ..template import SITE, frame, pin_x, pin_y
from .route import li_h, li_path, pin, poly_contact
from .stack import PAD_CLR, PAD_EDGE, Gate, centre_x0, draw, mid_rows, sch, sites_for, stack_length


def build(layout, name, kind="nand"):
    d = sch(name.split("_", 1)[1])
    (wn, l), (wp, _) = d["XMN0"], d["XMP0"]
    g = [Gate(l, wn, wp), Gate(l, wn, wp)]
    length = stack_length([g])
    n = sites_for(length)
    w = round(n * SITE, 6)
    cell = frame(layout, name, n)
    x0 = centre_x0(n, length)
    if kind == "nand":
        nn, pn = ["rail", None, "sig"], ["rail", "sig", "rail"]
    else:
        nn, pn = ["rail", "sig", "rail"], ["rail", None, "sig"]
    pl = draw(cell, x0, [g], nn, pn)
    lo, mid, hi = mid_rows(wn, wp)[:3]
    s0, s1, s2 = pl.sx
    if kind == "nand":   # Y low, A pad high
        y_y, y_a = pin_y(lo), pin_y(hi)
        li_path(cell, [(s1, pl.p_bot[1]), (s1, y_y), (s2, y_y), (s2, pl.n_top[2])])
        r_y, r_a = lo, hi
    else:                # Y high, A pad low
        y_y, y_a = pin_y(hi), pin_y(lo)
        li_path(cell, [(s1, pl.n_top[1]), (s1, y_y), (s2, y_y), (s2, pl.p_bot[2])])
        r_y, r_a = hi, lo
    col_y = next(c for c in range(n) if s1 - 1e-9 <= pin_x(c) <= s2 + 1e-9)
    pin(cell, "Y", col_y, r_y)
    # A: arm right of gate A
    cx = min(w - PAD_EDGE, max(s2, s1 + PAD_CLR))
    assert cx >= s1 + PAD_CLR - 1e-9
    poly_contact(cell, cx, y_a, pl.gates[1][0], pl.gates[1][1])
    col_a = n - 1
    li_h(cell, cx, pin_x(col_a), y_a)
    pin(cell, "A", col_a, r_a)
    # B: arm left of gate B
    cb = max(PAD_EDGE, s0)
    assert cb <= s1 - PAD_CLR + 1e-9
    poly_contact(cell, cb, pin_y(mid), pl.gates[0][0], pl.gates[0][1])
    li_h(cell, pin_x(0), cb, pin_y(mid))
    pin(cell, "B", 0, mid)
    return cell
