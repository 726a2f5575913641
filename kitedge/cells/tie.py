"""TIEHI / TIELO: one shared poly column; the diode-connected device's drain is wired
to its own gate (poly arm left of the gate), the other device's drain is the pin.

TIEHI: n VGND | NL | NL (gate = drain), p VPWR | NL | HI.
TIELO: p VPWR | PH | PH (gate = drain), n VGND | PH | LO.
"""
from ..template import frame, pin_x, pin_y
from .route import li_h, li_path, pin, poly_contact
from .stack import PAD_EDGE, Gate, centre_x0, draw, mid_rows, sch, sites_for, stack_length


def build(layout, name, kind="hi"):
    d = sch(name.split("_", 1)[1])
    (wn, l), (wp, _) = d["XMN0"], d["XMP0"]
    g = [Gate(l, wn, wp)]
    length = stack_length([g])
    n = sites_for(length)
    cell = frame(layout, name, n)
    pl = draw(cell, centre_x0(n, length), [g], ["rail", "sig"], ["rail", "sig"])
    rows = mid_rows(wn, wp)
    lo, hi = rows[1], rows[-2]
    s0, s1 = pl.sx
    cx = max(s0, PAD_EDGE)
    col = next(c for c in range(n) if pin_x(c) >= s1 - 1e-9)
    if kind == "hi":
        diode = [(s1, pl.n_top[1]), (s1, pin_y(lo)), (cx, pin_y(lo))]
        out, r_out, r_pad, net = [(s1, pl.p_bot[1]), (s1, pin_y(hi)), (pin_x(col), pin_y(hi))], hi, lo, "HI"
    else:
        diode = [(s1, pl.p_bot[1]), (s1, pin_y(hi)), (cx, pin_y(hi))]
        out, r_out, r_pad, net = [(s1, pl.n_top[1]), (s1, pin_y(lo)), (pin_x(col), pin_y(lo))], lo, hi, "LO"
    li_path(cell, diode)
    poly_contact(cell, cx, pin_y(r_pad), pl.gates[0][0], pl.gates[0][1])
    li_path(cell, out)
    pin(cell, net, col, r_out)
    return cell
