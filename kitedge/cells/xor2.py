"""XOR2: input inverters at both ends around a complementary complex gate.

One diffusion, seven strips, six poly columns (c0 .. c5):
    n  BN | B  | VGND | B  | N1 | A | Y | AN | N2 | BN | VGND | A | AN
    p  BN | B  | VPWR | BN | P1 | A | Y | AN | P2 | B  | VPWR | A | AN
c0 = B's inverter, c5 = A's inverter; c1 and c4 are split in the band (n gate and p
gate on different nets). Band wiring, four li1 tracks T1 < T2 < T3 < T4 through the
Y column (Y itself is a met1 jumper from its n strip to its p strip, and a met1 pin):
    T1  BN: from BN's strip (li1 through the band at the left edge) to c4's n gate
    T2  AN: c3's pad to AN's n strip (AN's p strip by a met1 jumper)
    T3  B : poly pad bridging c0 and c1's n gate, over to c4's p gate
    T4  A : c2's pad to c5's pad
and BN's upper pad (c1's p gate) on a short line above T3. No li1 crossing left.
Sizes from schematics/XOR2.spice.
"""
import klayout.db as db

from ..rules import RULES
from ..template import box, frame, pin_x, pin_y
from .or4 import jumper, jumper_pin, m1_lo, npc_close
from .route import LI_W, li_box, li_h, li_v, pin, poly_contact
from .stack import CS, YN0, YP1, Gate, centre_x0, draw, r6, sch, sites_for, stack_length

EP, EPE = RULES["licon.enc_poly"], RULES["licon.enc_poly_end"]
PS = RULES["poly.space"]
PAD_X = CS + 2 * EP          # poly pad width
PAD_Y = CS + 2 * EPE         # poly pad height


def cut_poly(cell, x0, y0, x1, y1):
    ly = cell.layout()
    li = ly.layer(*RULES.layer("poly"))
    reg = db.Region(cell.shapes(li)) - db.Region(db.DBox(x0, y0, x1, y1).to_itype(ly.dbu))
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg.merged())


def build(layout, name):
    d = sch(name.split("_", 1)[1])
    wi_n, l = d["XMN0"]
    wi_p, _ = d["XMP0"]
    wn, _ = d["XMN2"]
    wp, _ = d["XMP2"]
    assert d["XMN1"] == d["XMN0"] and d["XMP1"] == d["XMP0"]
    inv = Gate(l, wi_n, wi_p)
    core = Gate(l, wn, wp)
    g = [inv, core, core, core, core, inv]
    length = stack_length([g])
    n = sites_for(length)
    cell = frame(layout, name, n)
    x0 = centre_x0(n, length)
    nn = ["sig", "rail", None, "sig", None, "rail", "sig"]
    pn = ["sig", "rail", None, "sig", None, "rail", "sig"]
    pl = draw(cell, x0, [g], nn, pn)
    s = pl.sx
    gx = [pl.gc(k) for k in range(6)]
    G = pl.gates
    # ---- tracks
    pitch = LI_W + RULES["li.space"]
    t1 = RULES.snap_up(YN0 + wn + RULES["licon.poly_space_diff"] + CS / 2)   # c4 n pad licon clear of n diff
    t2, t3, t4 = (r6(t1 + k * pitch) for k in (1, 2, 3))
    t_bn = r6(t3 + PAD_Y + PS)                  # c1's p pad: poly.space above the bridge pad
    assert t_bn + CS / 2 <= YP1 - wp - RULES["licon.poly_space_pdiff"] + 1e-9
    assert t4 + LI_W / 2 + RULES["li.space"] <= pl.p_bot[3] + 1e-9
    assert t1 - LI_W / 2 - RULES["li.space"] >= pl.n_top[3] - 1e-9
    # ---- split columns c1 (n: B, p: BN) and c4 (n: BN, p: B)
    cut_poly(cell, G[1][0], r6(t3 + PAD_Y / 2), G[1][1], r6(t_bn - PAD_Y / 2))
    cut_poly(cell, G[4][0], r6(t1 + PAD_Y / 2), G[4][1], r6(t3 - PAD_Y / 2))
    # ---- pad x positions (poly.space between neighbouring pads / gates)
    cx_a = min(gx[2], r6(G[3][0] - PS - PAD_X / 2))       # c2 (A), at T4
    cx_bn = min(gx[1], r6(cx_a - PAD_X - PS))              # c1 p (BN), at t_bn
    cx_an = max(gx[3], r6(G[2][1] + PS + PAD_X / 2))       # c3 (AN), at T2
    cx_4 = max(gx[4], r6(cx_an + PAD_X + PS))              # c4 pads, at T1 / T3
    cx_5 = max(gx[5], r6(cx_4 + PAD_X + PS))               # c5 (A), at T4, right of c4's T3 pad
    assert cx_4 + PAD_X / 2 + PS <= G[5][0] + 1e-9
    assert cx_bn - PAD_X / 2 - PS >= G[0][1] - 1e-9
    # ---- BN: through the band on its strip, T1 to c4 n, short line to c1 p
    li_v(cell, s[0], pl.n_top[0] - CS, pl.p_bot[0] + CS)
    poly_contact(cell, cx_4, t1, *G[4], li="h")
    li_h(cell, s[0], cx_4, t1)
    poly_contact(cell, cx_bn, t_bn, *G[1], li="v")
    li_h(cell, s[0], cx_bn, t_bn)
    # ---- B: bridge pad over strip 1 joins c0 and c1 n; T3 to c4 p
    poly_contact(cell, s[1], t3, G[0][0], G[1][1], li="h")
    poly_contact(cell, cx_4, t3, *G[4], li="h")
    li_h(cell, s[1], cx_4, t3)
    pin(cell, "B", 1, 5)
    li_box(cell, pin_x(1) - LI_W / 2, pin_y(5) - LI_W / 2, s[1], t3 + LI_W / 2)
    # ---- A: T4 from c2 to c5
    poly_contact(cell, cx_a, t4, *G[2], li="h")
    poly_contact(cell, cx_5, t4, *G[5], li="h")
    li_h(cell, cx_a, cx_5, t4)
    # pin on the row above T4 (the row at T4 would sit too close to T3)
    pin(cell, "A", 5, 7)
    li_box(cell, pin_x(5) - LI_W / 2, t4 - LI_W / 2, pin_x(5) + LI_W / 2, pin_y(7))
    # ---- AN: c3 pad on T2 to AN's n strip; met1 up to its p strip
    poly_contact(cell, cx_an, t2, *G[3], li="h")
    li_h(cell, cx_an, s[6], t2)
    li_v(cell, s[6], pl.n_top[6] - CS, t2)
    y_lo = m1_lo()
    jumper(cell, s[6], y_lo, r6(pl.p_bot[6] + RULES["li.enc_licon_end"] + CS / 2))
    # ---- Y: met1 from its n strip to its p strip, pin on the n strip
    y_top = r6(pl.p_bot[3] + RULES["li.enc_licon_end"] + CS / 2)
    jumper(cell, s[3], y_lo, y_top)
    pin(cell, "Y", 3, 2)
    # the jumper covers the li1 pin: Y is also a met1 pin on it, where the router lands
    jumper_pin(cell, "Y", s[3], y_lo, y_top)
    npc_close(cell)
    return cell
