"""OR4: NOR4 (D C B A, A nearest the output node XN) and an output inverter on its left.

One diffusion, six strips, five poly columns:
    n  X | inv | VGND | D | XN | C | VGND | B | XN | A | VGND
    p  X | inv | VPWR | D | P3 | C | P2   | B | P1 | A | XN
The series p nodes are uncontacted. XN: li1 line low in the band from the inverter's
gate pad over the n strips XN, then a met1 jumper up to the p strip XN (the input pads
sit between the line and the p row). X: met1 jumper from its n strip to its p strip
(its li1 would leave no room for the inverter gate pad); the X pin is on the n strip
and on the jumper's met1 (which covers the li1 pin: the router lands on the met1).
Input pads alternate in height (D, B low; C, A high) so neighbouring pads keep
poly.space. Sizes from schematics/OR4.spice.
"""
from ..rules import RULES
from ..template import SITE, T, box, frame, pin_x, pin_y
from .route import LI_W, li_box, li_h, li_v, pin, poly_contact
from .stack import (CS, YN0, YP1, Gate, centre_x0, draw, r6, sch, sites_for, stack_length)

M1E, M1EE = RULES["met1.enc_mcon"], RULES["met1.enc_mcon_end"]


def mcon_m1(cell, x, y):
    """mcon centred on (x, y) with its met1 landing (end enclosure in y)."""
    c = CS / 2
    box(cell, "mcon", r6(x - c), r6(y - c), r6(x + c), r6(y + c))
    box(cell, "met1", r6(x - c - M1E), r6(y - c - M1EE), r6(x + c + M1E), r6(y + c + M1EE))


def jumper(cell, x, y0, y1):
    """met1 from an mcon at (x, y0) to one at (x, y1)."""
    mcon_m1(cell, x, y0)
    mcon_m1(cell, x, y1)
    c = CS / 2
    box(cell, "met1", r6(x - c - M1E), r6(min(y0, y1)), r6(x + c + M1E), r6(max(y0, y1)))


def jumper_pin(cell, net, x, y0, y1):
    """Label the met1 jumper from (x, y0) to (x, y1) as a met1 pin of `net` (pin shape over
    its straight part, met1_label at its middle). For an output jumper that covers the
    net's own li1 pin: the router then reaches the net on the jumper's met1."""
    from ..template import label
    c = CS / 2
    box(cell, "met1_pin", r6(x - c - M1E), r6(min(y0, y1)), r6(x + c + M1E), r6(max(y0, y1)))
    label(cell, "met1_label", net, x, r6((y0 + y1) / 2))


def m1_lo():
    """Lowest mcon centre whose met1 keeps met1.space from the VGND rail."""
    return RULES.snap_up(T("rail_width") / 2 + RULES["met1.space"] + M1EE + CS / 2)


def npc_close(cell):
    """Merge npc pieces closer than npc.space: each cluster becomes its bounding box
    (repeated until no two boxes are closer than npc.space)."""
    import klayout.db as db
    ly = cell.layout()
    li = ly.layer(*RULES.layer("npc"))
    boxes = [p.bbox() for p in db.Region(cell.shapes(li)).merged().each()]
    h = round(RULES["npc.space"] / 2 / ly.dbu)
    while True:
        out = []
        for b in boxes:
            for i, o in enumerate(out):
                if b.enlarged(h, h).overlaps(o.enlarged(h, h)) or b.enlarged(h, h).touches(o.enlarged(h, h)):
                    out[i] = o + b
                    break
            else:
                out.append(b)
        if len(out) == len(boxes):
            break
        boxes = out
    cell.shapes(li).clear()
    for b in boxes:
        cell.shapes(li).insert(b)


def build(layout, name):
    d = sch(name.split("_", 1)[1])
    wn, l = d["XMN0"]
    wp, _ = d["XMP0"]
    win, _ = d["XMN4"]
    wip, _ = d["XMP4"]
    g = [Gate(l, win, wip)] + [Gate(l, wn, wp) for _ in range(4)]   # inv, D, C, B, A
    length = stack_length([g])
    n = sites_for(length)
    cell = frame(layout, name, n)
    x0 = centre_x0(n, length)
    nn = ["sig", "rail", "sig", "rail", "sig", "rail"]
    pn = ["sig", "rail", None, None, None, "sig"]
    pl = draw(cell, x0, [g], nn, pn)
    s = pl.sx
    gi, gd, gc, gb, ga = (pl.gc(k) for k in range(5))
    n_diff_inv = YN0 + win
    # inverter gate pad: licon.poly_space_diff above its n diffusion; XN line on the row below
    cy_inv = RULES.snap_up(n_diff_inv + RULES["licon.poly_space_diff"] + CS / 2)
    r_xn = 3
    y_xn = pin_y(r_xn)
    assert cy_inv - y_xn < LI_W / 2
    # pad no further right than poly.space from the D gate's pad (row 4)
    ep = RULES["licon.enc_poly"]
    cx_inv = min(gi, r6(gd - CS - 2 * ep - RULES["poly.space"]))
    pad = poly_contact(cell, cx_inv, cy_inv, *pl.gates[0], li="h")
    li_box(cell, pad.left, y_xn - LI_W / 2, pad.right, pad.top)
    # XN line from the inverter pad over both n XN strips to the p XN strip column
    li_h(cell, gi, s[5], y_xn)
    for k in (2, 4):
        li_v(cell, s[k], pl.n_top[k] - CS, y_xn)
    # met1 jumper to the p XN strip
    y_top = r6(pl.p_bot[5] + RULES["li.enc_licon_end"] + CS / 2)
    jumper(cell, s[5], y_xn, y_top)
    # inputs: D, B on row 4; C, A on row 6 (their pads two tracks apart)
    for gx, gate, net, col, row in ((gd, 1, "D", 2, 4), (gb, 3, "B", 3, 4),
                                   (gc, 2, "C", 3, 6), (ga, 4, "A", 4, 6)):
        y = pin_y(row)
        poly_contact(cell, gx, y, *pl.gates[gate], li="h")
        li_h(cell, gx, pin_x(col), y)
        pin(cell, net, col, row)
    # X: met1 jumper between its strips, pin on the n strip
    y_lo = m1_lo()
    jumper(cell, s[0], y_lo, y_top)
    jumper_pin(cell, "X", s[0], y_lo, y_top)      # X reachable on the jumper (li1 pin under it)
    li_box(cell, s[0] - CS / 2, y_lo - CS / 2, s[0] + CS / 2, pl.n_top[0])
    pin(cell, "X", 0, 2)
    npc_close(cell)
    return cell
