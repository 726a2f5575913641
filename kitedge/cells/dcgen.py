"""DCGEN / DCGEN_X1: detection-clock generator, DC = NAND(CLK, S2), S2 = CLK -> CKN -> S1 -> S2
with the two delay stages starved on the edge that times the DC low pulse (schematic header).

Three diffusions per row; nf = NAND fingers (2: kitedge_DCGEN, eight flops; 1: the block
inside kitedge_RZ2DFF):

  nf 2   n  VGND | S2 | P1 | CLK | DC   | CLK | P2 | S2 | VGND   p  VPWR | S2 | DC | CLK | VPWR | CLK | DC | S2 | VPWR
  nf 1   n  VGND | S2 | P1 | CLK | DC                          p  VPWR | S2 | DC | CLK | VPWR
  then   || VGND | CLK | CKN ||  (inv0)
         || S1 | CKN | VGND [VPWR/VGND] SN | S1 | S2       n
            S1 | CKN | SP   [VPWR/VGND] VPWR | S1 | S2    p   (stage 1 | starving column | stage 2)

The starving column is one long poly finger cut in the band: its lower segment (the nfet
XMN2 in stage 2's pull-down, gate VPWR) and its upper segment (the pfet XMP2 in stage 1's
pull-up, gate VGND) each have a poly contact in the band; li1 ties the lower one right to
the VPWR strip d2 and the upper one left to the VGND strip d1 (the series nodes SP, SN
need no contact). So the starving devices add no switched gate.
Wiring:
  * DC: the NAND's DC strips on li1 (lo / hi rows), DC pin on row 6, reached from the
    cell's left edge by li1 (kitedge_RZ2DFF joins its flop part's DC there);
  * CLK: li1 mid row from the NAND's CLK pad(s) to inv0's pad on its rail strip, pin;
  * CKN: a poly arm of stage 1's gate into the widened break, its licon joined to c1;
  * S1: met1 on row 4 from the S1 strip d0 to stage 2's pad (shifted off the d3 strip,
    in the widened strip d2, below d2's VPWR tie);
  * S2: met1 on the NAND's lo row from its S2 pads, up in the inv0 break (met1.space
    left of S1's landing on d0) to row 7, along to the S2 strip d3.
Sizes from schematics/<CELL>.spice.
"""
import math

from ..rules import RULES
from ..template import SITE, box, frame, label, pin_x, pin_y
from .or4 import npc_close
from .xor2 import cut_poly
from .route import LI_W, li_box, li_h, li_v, pin, poly_contact
from .stack import (CS, END, GSP, PAD_CLR, PAD_EDGE, YN0, YP1, Gate, centre_x0, draw, mid_rows,
                    r6, sch, sites_for, stack_length)

M1E, M1EE, M1W = RULES["met1.enc_mcon"], RULES["met1.enc_mcon_end"], RULES["met1.width"]
PS = RULES["poly.space"]
EPE = RULES["licon.enc_poly_end"]
LIS = RULES["li.space"]
SHIFT = r6(LIS + CS - (GSP + CS / 2))          # pad centre off its gate so li1 clears a strip
ROW_DC, ROW_S1, ROW_S2, ROW_NTIE, ROW_PTIE = 6, 4, 7, 6, 8


def _mcon(cell, x, y):
    c = CS / 2
    box(cell, "mcon", r6(x - c), r6(y - c), r6(x + c), r6(y + c))
    box(cell, "met1", r6(x - c - M1EE), r6(y - c - M1E), r6(x + c + M1EE), r6(y + c + M1E))


def _m1(cell, x0, y0, x1, y1):
    box(cell, "met1", r6(min(x0, x1)), r6(min(y0, y1)), r6(max(x0, x1)), r6(max(y0, y1)))


class _NoColumn(Exception):
    pass


def build(layout, name, sch_name=None):
    """The NAND / inverter break grows by grid steps until the CLK pin finds a column."""
    import klayout.db as db
    for k in range(round(SITE / RULES.grid) + 1):
        probe = db.Layout()
        probe.dbu = layout.dbu
        try:
            _build(probe, name, sch_name, k * RULES.grid)
        except _NoColumn:
            continue
        return _build(layout, name, sch_name, k * RULES.grid)
    raise _NoColumn(f"{name}: no pin column for CLK")


def _col(cands):
    for k in cands:
        return k
    raise _NoColumn


def _build(layout, name, sch_name, extra):
    d = sch(sch_name or name.split("_", 1)[1])
    g = lambda n, p: Gate(d[n][1], d[n][0], d[p][0])
    nf = 2 if "XMN6" in d else 1
    nand_a = g("XMN5", "XMP5")          # S2 finger
    nand_b = g("XMN4", "XMP4")          # CLK finger
    if nf == 2:
        assert g("XMN7", "XMP7") == nand_a and g("XMN6", "XMP6") == nand_b
    inv0 = g("XMN0", "XMP0")
    st1 = g("XMN1", "XMP1")
    ls = d["XMP2"][1]
    assert d["XMN2"][1] == ls, "the starving column holds XMN2 and XMP2: one length"
    starve = Gate(ls, d["XMN2"][0], d["XMP2"][0])
    # stage 2's S1 pad sits left of its gate (clear of the S2 strip d3's li1), poly.space
    # off the starving column: the strip d2 between them is widened for it
    st2 = g("XMN3", "XMP3")
    st2.pre = RULES.snap_up(max(0.0, PS + SHIFT + CS / 2 + RULES["licon.enc_poly"]
                                - (2 * GSP + CS) - st2.l / 2))
    nand = [nand_a, nand_b, nand_b, nand_a] if nf == 2 else [nand_a, nand_b]
    groups = [nand, [inv0], [st1, starve, st2]]
    s_off = END - GSP - CS / 2                 # end licon column centre from the diff end
    # CKN arm licon: poly.space + licon.enc_poly off inv0's gate, right of the c1 column
    arm = PS + RULES["licon.enc_poly"] + CS / 2 - (GSP + CS / 2)
    b2w = RULES.snap_up(max(RULES["diff.space"], arm + PAD_CLR - 2 * s_off))
    breaks = [r6(RULES["diff.space"] + extra), b2w]
    length = stack_length(groups, breaks)
    n = sites_for(length)
    w = r6(n * SITE)
    cell = frame(layout, name, n)
    if nf == 2:
        nn = ["rail", None, "sig", None, "rail"]
        pn = ["rail", "sig", "rail", "sig", "rail"]
    else:
        nn = ["rail", None, "sig"]
        pn = ["rail", "sig", "rail"]
    nn += ["rail", "sig", "sig", "rail", None, "sig"]
    pn += ["rail", "sig", "sig", None, "rail", "sig"]
    pl = draw(cell, centre_x0(n, length), groups, nn, pn, breaks)
    t = pl.sx
    nb = len(nand) + 1                         # NAND strips b0 ..
    b = t[:nb]
    c0, c1, d0, d1, d2, d3 = t[nb:]
    G = pl.gates
    ig = len(nand)                             # gate index of inv0; st1, starve, st2 follow
    rows = [r for r in mid_rows(nand_a.wn, nand_a.wp) if r in mid_rows(inv0.wn, inv0.wp)]
    lo, mid, hi = ROW_DC - 2, ROW_DC - 1, ROW_DC     # kitedge_RZ2DFF joins DC on ROW_DC
    assert {lo, mid, hi} <= set(rows), f"rows {lo}..{hi} not clear of the strips ({rows})"
    y_lo, y_mid, y_hi = pin_y(lo), pin_y(mid), pin_y(hi)
    c = CS / 2
    # ---- DC
    if nf == 2:
        b0, b1, b2, b3, b4 = b
        li_v(cell, b2, pl.n_top[2] - CS, y_lo)
        li_h(cell, b1, b2, y_lo)
        li_v(cell, b1, y_lo, pl.p_bot[1] + CS)
        li_v(cell, b3, y_hi, pl.p_bot[3] + CS)
        li_h(cell, b1, b3, y_hi)
        col = next(k for k in range(n) if b1 + PAD_CLR / 2 <= pin_x(k) <= b3 - PAD_CLR / 2 + 1e-9)
        pin(cell, "DC", col, hi)
        li_h(cell, LI_W / 2, pin_x(col), y_hi)          # DC reachable from the left edge
        # CLK: pad on b2 bridging the two CLK gates, mid row to inv0's pad on c0
        poly_contact(cell, b2, y_mid, G[1][0], G[2][1], li="h")
        poly_contact(cell, c0, y_mid, *G[ig], li="v")
        li_h(cell, b2, c0, y_mid)
        # pin on hi, right of DC's hi line
        col = _col(k for k in range(n) if b3 + PAD_CLR - 1e-9 <= pin_x(k) <= c0 - PAD_CLR + 1e-9)
        li_v(cell, pin_x(col), y_mid, y_hi)
        pin(cell, "CLK", col, hi)
    else:
        # DC: n strip b2 up to lo, over to b1, b1 up to the p strip; the hi row from the
        # left edge meets b1 (DC pin on it)
        b0, b1, b2 = b
        li_v(cell, b2, pl.n_top[2] - CS, y_lo)
        li_h(cell, b1, b2, y_lo)
        li_v(cell, b1, y_lo, pl.p_bot[1] + CS)
        col = max(k for k in range(n) if pin_x(k) <= b1 + 1e-9)
        li_h(cell, LI_W / 2, b1, y_hi)
        pin(cell, "DC", col, hi)
        # CLK: pad on the CLK gate shifted off b1's li1 (b2's ends below), mid row to inv0
        xc = RULES.snap_up(b1 + LI_W / 2 + LIS + CS / 2 + RULES["li.enc_licon_end"])
        poly_contact(cell, xc, y_mid, *G[1], li="h")
        poly_contact(cell, c0, y_mid, *G[ig], li="v")
        li_h(cell, xc, c0, y_mid)
        col = next(k for k in range(n) if xc - 1e-9 <= pin_x(k) <= c0 + 1e-9)
        pin(cell, "CLK", col, mid)
    # ---- S2 pads of the NAND on lo, met1 to the S2 strip d3
    # (one finger: a row under lo, so the met1 keeps met1.space from a via on the CLK pin
    # on mid, where kitedge_RZ2DFF lands its CLK bridge)
    y_s2n = y_lo if nf == 2 else pin_y(lo - 1)
    assert nf == 2 or lo - 1 in rows
    cx0 = max(b0, PAD_EDGE)
    assert b1 - cx0 >= PAD_CLR - 1e-9
    poly_contact(cell, cx0, y_s2n, *G[0], li="v")
    pads = [cx0]
    if nf == 2:
        cx3 = pl.gc(3)
        poly_contact(cell, cx3, y_lo, *G[3], li="h")
        pads.append(cx3)
    for x in pads:
        _mcon(cell, x, y_s2n)
    y_s2 = pin_y(ROW_S2)
    xj = r6(math.floor(round((d0 - CS / 2 - M1EE - RULES["met1.space"] - M1W / 2) / RULES.grid, 6))
            * RULES.grid)                      # jog up, met1.space left of S1's landing on d0
    _m1(cell, cx0 - c - M1EE, y_s2n - c - M1E, xj + M1W / 2, y_s2n + c + M1E)
    _m1(cell, xj - M1W / 2, y_s2n - c - M1E, xj + M1W / 2, y_s2 + M1W / 2)
    _m1(cell, xj - M1W / 2, y_s2 - M1W / 2, d3, y_s2 + M1W / 2)
    li_v(cell, d3, pl.n_top[nb + 5] - CS, pl.p_bot[nb + 5] + CS)
    _mcon(cell, d3, y_s2)
    label(cell, "li1_label", "S2", d3, y_s2)
    # ---- CKN: c1 through the band; poly arm of stage 1's gate to a licon right of c1
    li_v(cell, c1, pl.n_top[nb + 1] - CS, pl.p_bot[nb + 1] + CS)
    ca = r6(c1 + arm)
    assert d0 - ca >= PAD_CLR - 1e-9
    pad = poly_contact(cell, ca, y_mid, ca, G[ig + 1][1], li="v")
    li_box(cell, c1 - c, pad.bottom, ca, pad.top)       # full pad height: no li1 notch
    # ---- S1: d0 through the band, met1 on its row to stage 2's pad (shifted off d3)
    li_v(cell, d0, pl.n_top[nb + 2] - CS, pl.p_bot[nb + 2] + CS)
    y_s1 = pin_y(ROW_S1)
    xs2 = r6(pl.gc(ig + 3) - SHIFT)
    poly_contact(cell, xs2, y_s1, *G[ig + 3], li="v")
    for x in (d0, xs2):
        _mcon(cell, x, y_s1)
    _m1(cell, d0 - c - M1EE, y_s1 - c - M1E, xs2 + c + M1EE, y_s1 + c + M1E)
    label(cell, "li1_label", "S1", d0, y_s1)
    # ---- starving column: cut in the band; lower segment tied to VPWR (d2), upper to VGND (d1)
    gx0, gx1 = G[ig + 2]
    y_nt, y_pt = pin_y(ROW_NTIE), pin_y(ROW_PTIE)
    cut0 = r6(y_nt + c + EPE)
    cut1 = r6(y_pt - c - EPE)
    assert cut1 - cut0 >= PS - 1e-9, "starving column: no room for the poly cut"
    cut_poly(cell, gx0, cut0, gx1, cut1)
    xn = r6(gx1 - c - RULES["licon.enc_poly"])          # lower pad near d2, upper near d1
    xp = r6(gx0 + c + RULES["licon.enc_poly"])
    poly_contact(cell, xn, y_nt, gx0, gx1, li="h")
    poly_contact(cell, xp, y_pt, gx0, gx1, li="h")
    li_h(cell, xn, d2, y_nt)
    li_v(cell, d2, y_nt, pl.p_bot[nb + 4] + CS)
    li_h(cell, d1, xp, y_pt)
    li_v(cell, d1, pl.n_top[nb + 3] - CS, y_pt)
    assert d3 + c <= w
    npc_close(cell)
    return cell
