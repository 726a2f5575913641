"""DCGEN: detection-clock generator, DC = NAND(CLK, S2), S2 = CLK -> CKN -> S1 -> S2.

Three diffusions per row (strips b*, c*, d*):

    n  VGND | S2 | P1 | CLK | DC   | CLK | P2 | S2 | VGND || VGND | CLK | CKN || S1 | CKN | VGND | S1 | S2
    p  VPWR | S2 | DC | CLK | VPWR | CLK | DC | S2 | VPWR || VPWR | CLK | CKN || S1 | CKN | VPWR | S1 | S2
       (NAND, two fingers: S2 outer, CLK inner)               (inv0)                (inv1, inv2: long L)

Band wiring on three li1 rows (lo < mid < hi):
  * DC: n strip b2 up to lo, lo over to b1, b1 up to the p strip; b3's p strip down to
    hi, hi over to b1 (DC pin on hi);
  * CLK: pad on b2 bridging the two CLK gates, mid to the right over to inv0's pad on its
    rail strip c0, up to the CLK pin on hi between b3 and c0;
  * S2: pads on b0 (first finger) and centred on g3 (second finger), joined with the S2
    strip d2 by a met1 line on lo (the only met1: S2 must cross DC and CLK);
  * CKN: poly arm of the long CKN gate into the (widened) second break, its licon joined
    to the CKN strip c1; S1: mid from d0 to a licon centred on the long S1 gate.
Sizes from schematics/DCGEN.spice.
"""
from ..rules import RULES
from ..template import SITE, box, frame, pin_x, pin_y
from .or4 import npc_close
from .route import LI_W, li_box, li_h, li_v, pin, poly_contact
from .stack import (CS, END, GSP, PAD_CLR, PAD_EDGE, Gate, centre_x0, draw, mid_rows, r6, sch,
                    sites_for, stack_length)

M1E, M1EE = RULES["met1.enc_mcon"], RULES["met1.enc_mcon_end"]


def _mcon(cell, x, y):
    c = CS / 2
    box(cell, "mcon", r6(x - c), r6(y - c), r6(x + c), r6(y + c))


def build(layout, name):
    d = sch(name.split("_", 1)[1])
    g = lambda n, p: Gate(d[n][1], d[n][0], d[p][0])
    nand_a = g("XMN5", "XMP5")          # S2 finger
    nand_b = g("XMN3", "XMP3")          # CLK finger
    assert g("XMN6", "XMP6") == nand_a and g("XMN4", "XMP4") == nand_b
    inv0, inv1, inv2 = g("XMN0", "XMP0"), g("XMN1", "XMP1"), g("XMN2", "XMP2")
    groups = [[nand_a, nand_b, nand_b, nand_a], [inv0], [inv1, inv2]]
    s_off = END - GSP - CS / 2                 # end licon column centre from the diff end
    # CKN arm licon: poly.space + licon.enc_poly off inv0's gate, right of the c1 column
    arm = RULES["poly.space"] + RULES["licon.enc_poly"] + CS / 2 - (GSP + CS / 2)
    b2w = RULES.snap_up(max(RULES["diff.space"], arm + PAD_CLR - 2 * s_off))
    breaks = [RULES["diff.space"], b2w]
    length = stack_length(groups, breaks)
    n = sites_for(length)
    w = r6(n * SITE)
    cell = frame(layout, name, n)
    nn = ["rail", None, "sig", None, "rail", "rail", "sig", "sig", "rail", "sig"]
    pn = ["rail", "sig", "rail", "sig", "rail", "rail", "sig", "sig", "rail", "sig"]
    pl = draw(cell, centre_x0(n, length), groups, nn, pn, breaks)
    t = pl.sx
    b0, b1, b2, b3, b4, c0, c1, d0, d1, d2 = t
    G = pl.gates
    rows = [r for r in mid_rows(nand_a.wn, nand_a.wp) if r in mid_rows(inv0.wn, inv0.wp)]
    lo, mid, hi = rows[:3]
    y_lo, y_mid, y_hi = pin_y(lo), pin_y(mid), pin_y(hi)
    # ---- DC
    li_v(cell, b2, pl.n_top[2] - CS, y_lo)
    li_h(cell, b1, b2, y_lo)
    li_v(cell, b1, y_lo, pl.p_bot[1] + CS)
    li_v(cell, b3, y_hi, pl.p_bot[3] + CS)
    li_h(cell, b1, b3, y_hi)
    col = next(k for k in range(n) if b1 + PAD_CLR / 2 <= pin_x(k) <= b3 - PAD_CLR / 2 + 1e-9)
    pin(cell, "DC", col, hi)
    # ---- CLK: bridge pad over b2, mid row to inv0's pad on c0
    poly_contact(cell, b2, y_mid, G[1][0], G[2][1], li="h")
    assert b2 - b1 >= PAD_CLR - 1e-9
    poly_contact(cell, c0, y_mid, *G[4], li="v")
    li_h(cell, b2, c0, y_mid)
    # pin on hi, right of DC's hi line (an L1M1 via there keeps met1.space off the S2 line)
    col = next(k for k in range(n) if b3 + PAD_CLR - 1e-9 <= pin_x(k) <= c0 - PAD_CLR + 1e-9)
    li_v(cell, pin_x(col), y_mid, y_hi)
    pin(cell, "CLK", col, hi)
    # ---- S2: pads on b0 and centred on g3, met1 on lo to the S2 strip d2
    cx0 = max(b0, PAD_EDGE)
    assert b1 - cx0 >= PAD_CLR - 1e-9
    poly_contact(cell, cx0, y_lo, *G[0], li="v")
    cx3 = pl.gc(3)
    poly_contact(cell, cx3, y_lo, *G[3], li="h")
    li_v(cell, d2, pl.n_top[9] - CS, pl.p_bot[9] + CS)
    for x in (cx0, cx3, d2):
        _mcon(cell, x, y_lo)
    c = CS / 2
    box(cell, "met1", r6(cx0 - c - M1EE), r6(y_lo - c - M1E), r6(d2 + c + M1EE), r6(y_lo + c + M1E))
    # ---- CKN: c1 through the band; poly arm of the long gate G[5] to a licon right of c1
    li_v(cell, c1, pl.n_top[6] - CS, pl.p_bot[6] + CS)
    ca = r6(c1 + arm)
    assert d0 - ca >= PAD_CLR - 1e-9
    pad = poly_contact(cell, ca, y_mid, ca, G[5][1], li="v")
    li_box(cell, c1 - c, pad.bottom, ca, pad.top)       # full pad height: no li1 notch
    # ---- S1: d0 through the band, mid row to a licon centred on the long gate G[6]
    li_v(cell, d0, pl.n_top[7] - CS, pl.p_bot[7] + CS)
    cs1 = pl.gc(6)
    assert min(cs1 - d1, d2 - cs1) >= PAD_CLR - 1e-9
    poly_contact(cell, cs1, y_mid, *G[6], li="v")
    li_h(cell, d0, cs1, y_mid)
    assert d2 + c <= w
    npc_close(cell)
    return cell
