"""DLYBUF: four inverters A -> N1 -> N2 -> N3 -> X in three diffusions per row:

    rail | A | N1  ||  N2 | N1 | rail | N2 | N3  ||  rail | N3 | X
    (stage 1)          (stages 2, 3: long L)          (stage 4)

N1 reaches g1 by a poly arm into the first break (widened so the arm's licon keeps
poly.space off g0 and li1 clearance off the N2 drain); N2 reaches the long g2 by a
licon centred on it; N3 reaches g3 by a poly arm over the left rail strip of stage 4.

Pull-ups in the flavour the schematic names: if pfet_01v8_hvt, hvtp over the pull-up half
(kitedge.primitives.vt; the hvt candidate and why it is not used yet: tests/test_hvt.py).
"""
from ..primitives.vt import PFETS, hvt_pullups, pullup_device
from ..rules import RULES
from ..template import SITE, frame, pin_x, pin_y
from .route import li_box, li_h, li_v, pin, poly_contact
from .stack import (CS, END, GSP, PAD_CLR, PAD_EDGE, Gate, centre_x0, draw, mid_rows, sch,
                    sites_for, stack_length)


def build(layout, name):
    d = sch(name.split("_", 1)[1])
    gs = [Gate(d[f"XMN{k}"][1], d[f"XMN{k}"][0], d[f"XMP{k}"][0]) for k in range(4)]
    groups = [[gs[0]], [gs[1], gs[2]], [gs[3]]]
    s_off = END - GSP - CS / 2                 # end licon column centre from the diff end
    # licon of g1's arm: poly.space + licon.enc_poly off g0, i.e. this far right of N1's column
    arm = RULES["poly.space"] + RULES["licon.enc_poly"] + CS / 2 - (GSP + CS / 2)
    b1 = RULES.snap_up(max(RULES["diff.space"], arm + PAD_CLR - 2 * s_off))
    breaks = [b1, RULES["diff.space"]]
    length = stack_length(groups, breaks)
    n = sites_for(length)
    w = round(n * SITE, 6)
    cell = frame(layout, name, n)
    sig = ["rail", "sig", "sig", "rail", "sig", "rail", "sig"]
    pl = draw(cell, centre_x0(n, length), groups, sig, sig, breaks)
    lo, mid, hi = mid_rows(gs[3].wn, gs[3].wp)[:3]
    t = pl.sx
    for i in (1, 2, 4, 6):
        li_v(cell, t[i], pl.n_top[i], pl.p_bot[i])
    # A
    cx = max(t[0], PAD_EDGE)
    assert cx <= t[1] - PAD_CLR + 1e-9
    poly_contact(cell, cx, pin_y(lo), *pl.gates[0])
    li_h(cell, pin_x(0), cx, pin_y(lo))
    pin(cell, "A", 0, lo)
    # N1: arm of g1 into the first break
    c1 = round(t[1] + arm, 6)
    assert c1 <= t[2] - PAD_CLR + 1e-9
    pad = poly_contact(cell, c1, pin_y(hi), *pl.gates[1])
    li_box(cell, t[1], pad.bottom, c1, pad.top)     # full pad height: no li1 notch to t1
    # N2: licon centred on the long gate g2
    c2 = pl.gc(2)
    assert min(c2 - t[3], t[4] - c2) >= PAD_CLR - 1e-9
    poly_contact(cell, c2, pin_y(mid), *pl.gates[2])
    li_h(cell, t[2], c2, pin_y(mid))
    # N3: arm of g3 over stage 4's rail strip
    assert t[6] - t[5] >= PAD_CLR - 1e-9
    poly_contact(cell, t[5], pin_y(mid), *pl.gates[3])
    li_h(cell, t[4], t[5], pin_y(mid))
    # X
    col = next(c for c in range(n) if pin_x(c) >= t[6] - 1e-9)
    assert pin_x(col) + SITE / 2 <= w + 1e-9
    li_h(cell, t[6], pin_x(col), pin_y(mid))
    pin(cell, "X", col, mid)
    if pullup_device(name.split("_", 1)[1]) == PFETS[1]:
        hvt_pullups(cell)
    return cell
