"""RZ2DFFS: Razor II flip-flop with DC as an input (shared kitedge_DCGEN).

Left: the LATCHP column plan of kitedge.cells.seqgen (latch node N = M1, NB = M2, G = CLK).
Right of it the transition detector (TD), bottom-aligned n / top-aligned p diffusions:

    n  VGND|NB|X1 . VGND|X1|X2 . VGND|X2|X3 . VGND [DC] FT [X2] P1 [N] DYN [NB] P2 [X3] FT [K] DYN . K|DYN|VGND|DYN|ERR
    p  VPWR|NB|X1 . VPWR|X1|X2 . VPWR|X2|X3 . VPWR [DC] DYN           (MP16: DYN [K, L 0.5] VPWR) . K|DYN|VPWR|DYN|ERR
       (delay chain, one-gate inverters)      (pulse stacks + footer MN18 / precharge MP14)          (K and ERR inverters)

The four n-only stack columns (X2, N, NB, X3) take their gate pads in the empty p area
in a staircase (X2 low, N high, NB middle, X3 low-middle) so that a column rising past
a neighbour's pad keeps poly.space; the series strips P1, P2 are widened for that.
Wiring:
  * li1 rows: FT (joins the two FT strips over the stack), X1 and X2 (X2 runs from the
    chain through the X2 gate pad of the third inverter to the stack's X2 pad), K (from
    the K-column pad to the K strip of the inverters), DYN on top (MP14 drain to MP16);
  * met1: N (mcon on the latch's N row right of the B jumper, up and over at the N pad
    row), NB (mcon on the latch's NB strip, over to the first chain gate and the NB pad),
    X3 (jumper from its n strip, over to the X3 pad: X2 crosses under it), DYN (a line
    low over the n row on the DYN strips, up to the shared DYN pad of the two inverters
    and up to the top DYN li1 row). All met1 clear of the rails.
Internal nets N, NB, X2, X3 carry plain li1 labels (named nodes in extraction).
Sizes from schematics/RZ2DFFS.spice.
"""
from __future__ import annotations

import math
from unittest import mock

from ..rules import RULES
from ..template import SITE, H, T, box, frame, label, pin_x, pin_y
from . import seqgen
from .or4 import npc_close
from .route import li_box, li_h, li_v, poly_contact
from .seqgen import EXTRA_F, EXTRA_PADS, EXTRA_SHIFT, SHIFT, Gen
from .stack import CS, END, GSP, MID, MID_JOG, PAD_CLR, YN0, YP1, _licons, r6, sch

R = RULES
M1E, M1EE, M1S, M1W = R["met1.enc_mcon"], R["met1.enc_mcon_end"], R["met1.space"], R["met1.width"]
PS = R["poly.space"]
SDS = R["poly.space_diff"]
ENDCAP = R["poly.endcap"]
DS = R["diff.space"]
LIS = R["li.space"]
LI_W = R["li.width"]
PAD_H = CS + 2 * R["licon.enc_poly_end"]          # poly landing height
PAD_X = CS + 2 * R["licon.enc_poly"]              # poly landing width
# met1 row pitch that keeps met1.space between two mcon landings (CS + 2 M1E tall)
M1_ROW = r6(CS + 2 * M1E + M1S)


def sn(v):
    return seqgen.sn(v)


# ------------------------------------------------------------------ drawing helpers
def diff(cell, row, x0, x1, w):
    if row == "n":
        box(cell, "diff", r6(x0), YN0, r6(x1), r6(YN0 + w))
    else:
        box(cell, "diff", r6(x0), r6(YP1 - w), r6(x1), YP1)


def strip(cell, row, x, w, rail=False):
    """Licons over a strip of diffusion width w (bottom-aligned n / top-aligned p) at x,
    li1 over them (to the rail if rail). Returns the li1 (bottom, top)."""
    y0, y1 = (YN0, YN0 + w) if row == "n" else (YP1 - w, YP1)
    lo, hi = _licons(cell, x, r6(y0), r6(y1))
    lo, hi = r6(lo), r6(hi)
    if rail:
        lo, hi = (0.0, hi) if row == "n" else (lo, H)
    li_box(cell, x - CS / 2, lo, x + CS / 2, hi)
    return lo, hi


def poly_col(cell, x, l, y0, y1):
    box(cell, "poly", r6(x - l / 2), r6(y0), r6(x + l / 2), r6(y1))


def mcon(cell, x, y, ext="x"):
    """mcon centred on (x, y) with its met1 landing (end enclosure along ext)."""
    c = CS / 2
    box(cell, "mcon", r6(x - c), r6(y - c), r6(x + c), r6(y + c))
    ex, ey = (M1EE, M1E) if ext == "x" else (M1E, M1EE)
    box(cell, "met1", r6(x - c - ex), r6(y - c - ey), r6(x + c + ex), r6(y + c + ey))


def m1(cell, x0, y0, x1, y1):
    box(cell, "met1", r6(min(x0, x1)), r6(min(y0, y1)), r6(max(x0, x1)), r6(max(y0, y1)))


def m1_h(cell, x0, x1, y):
    m1(cell, x0, y - M1W / 2, x1, y + M1W / 2)


def m1_v(cell, x, y0, y1):
    m1(cell, x - M1W / 2, y0, x + M1W / 2, y1)


def td_length(d) -> float:
    """x extent of the TD part from its first diffusion edge to its last."""
    return _td_plan(d, 0.0)["end"]


def _td_plan(d, x):
    """x positions of the TD part starting at diffusion edge x."""
    L = 0.15
    p = {}
    p["chain"] = []
    for _ in range(3):
        p["chain"].append(x)                       # left diff edge of one inverter
        x = r6(x + 2 * END + L + DS)
    sl = x                                         # stack left diffusion edge
    p["sl"] = sl
    # widened series strips (pad staircase): P1 so that N's column passes X2's pad at
    # poly.space, P2 so that the NB and X3 pads (rows closer than a pad height +
    # poly.space) keep poly.space side by side
    wide = r6(PAD_X / 2 + PS - L / 2)
    wide2 = r6(PAD_X + PS - L)
    gx = []
    x = r6(sl + END)
    gx.append(r6(x + L / 2)); x = r6(x + L + MID)           # DC | FT
    gx.append(r6(x + L / 2)); x = r6(x + L + wide)          # X2 | P1
    gx.append(r6(x + L / 2)); x = r6(x + L + MID)           # N  | DYN
    gx.append(r6(x + L / 2)); x = r6(x + L + wide2)         # NB | P2
    gx.append(r6(x + L / 2)); x = r6(x + L + MID_JOG)       # X3 | FT (jog to K's W)
    gx.append(r6(x + L / 2)); x = r6(x + L + END)           # K  | DYN
    p["gx"] = gx
    p["wide"] = wide
    p["n_end"] = x
    lk = d["XMP16"][1]
    p["p16_end"] = r6(gx[5] + lk / 2 + END)
    kx = r6(max(p["n_end"], p["p16_end"]) + DS)
    p["kx"] = kx
    p["k_end"] = r6(kx + 2 * END + 2 * L + MID_JOG)
    p["end"] = p["k_end"]
    return p


def build(layout, name, n_sites=None, cell_name="RZ2DFFS"):
    d = sch(cell_name)
    S = lambda n, p=None, c=True, e=0.0: ("s", n, p or n, c, e)
    items = [S("CKN"), ("g", "c0", "XMN0", "XMP0"), S("VGND", "VPWR"), ("g", "c1", "XMN1", "XMP1"), S("CK"),
             ("b",),
             S("D"), ("g", "A", "XMN2", "XMP2"), S("N", e=EXTRA_PADS), ("g", "B", "XMN4", "XMP5"),
             S("F2", "F1", c=False, e=EXTRA_F), ("g", "C", "XMN5", "XMP4"), S("VGND", "VPWR", e=EXTRA_SHIFT),
             ("g", "Dc", "XMN3", "XMP3"), S("NB"),
             ("b",),
             S("VGND", "VPWR"), ("g", "E", "XMN6", "XMP6"), S("Q")]
    # the latch part needs its own width first: measure it with a throw-away frame
    holder = {}

    def fr(ly, nm, n):
        holder["latch_sites"] = n
        return frame(ly, nm, n_total)

    # latch diffusion end -> TD start; total width
    import klayout.db as db
    probe = db.Layout()
    probe.dbu = layout.dbu
    gp = Gen(probe, "probe", cell_name, items, wp_clk="XMP2")
    x_td = r6(gp.s[-1]["edge"] + DS)
    plan = _td_plan(d, x_td)
    edge = R.snap_up(max(DS / 2, R["nsdm.enc_diff"], R["psdm.enc_diff"]))
    n_total = n_sites or math.ceil(round((plan["end"] + edge) / SITE, 6) - 1e-9)
    # ERR pin column right of the ERR strip must fit
    with mock.patch.object(seqgen, "frame", fr):
        g = Gen(layout, name, cell_name, items, wp_clk="XMP2")
    cell = g.cell
    w = r6(n_total * SITE)
    g.clock_inverters("c0", "c1", 0, 2, "CLK")
    g.clocked_pair("A", "B", 2)
    g.clock_lines()
    g.inverter_core("A", "B", "C", "Dc", 3, 4, 7, "N")
    xe, _ = g.band_pad("E", "low", -SHIFT, "y")
    g.li_h(g.s[7]["xc"], xe, g.y_lo)

    # ------------------------------------------------ TD rows (li1 / met1 centres)
    y_ft = r6(YN0 + d["XMN14"][0] + 0.005 + LIS + LI_W / 2)   # FT row: li.space over the 1.0 strips' li1
    y_ft = _ft_row(y_ft)
    y_x2 = r6(y_ft + LI_W + LIS)                  # X1 / X2 li1 row, X2 pad
    y_x3 = r6(y_x2 + LI_W + LIS)                  # X3 met1 row and pad
    y_nb = r6(max(y_x3 + M1_ROW, 2.6))            # NB met1 row and pad
    y_n = r6(y_nb + PAD_H + PS)                    # N met1 row and pad (above NB's column top)
    y_dyn = r6(y_n + LI_W + LIS)                  # DYN top li1 row
    y_dp = 1.3                                    # shared DYN pad of the inverters
    y_dc = pin_y(7)                               # DC pad / pin row
    y_lo = r6(T("rail_width") / 2 + M1S + CS / 2 + M1E)     # low met1 line (DYN, X3 foot)
    assert y_dyn + LI_W / 2 + LIS <= H - LI_W / 2 + 1e-9
    assert y_dyn + CS / 2 + M1E <= H - T("rail_width") / 2 - M1S + 1e-9

    L = 0.15
    wn_c, wp_c = d["XMN11"][0], d["XMP11"][0]
    # ------------------------------------------------ delay chain
    outs = []
    for i, a in enumerate(plan["chain"]):
        gxc = r6(a + END + L / 2)
        xr, xo = r6(a + END - GSP - CS / 2), r6(a + END + L + GSP + CS / 2)
        for row, wv in (("n", wn_c), ("p", wp_c)):
            diff(cell, row, a, a + 2 * END + L, wv)
        poly_col(cell, gxc, L, YN0 - ENDCAP, YP1 + ENDCAP)
        strip(cell, "n", xr, wn_c, rail=True)
        strip(cell, "p", xr, wp_c, rail=True)
        nlo, nhi = strip(cell, "n", xo, wn_c)
        plo, phi = strip(cell, "p", xo, wp_c)
        outs.append(dict(x=xo, nhi=nhi, plo=plo, gx=gxc))
        if i < 2:
            li_v(cell, xo, nhi - LI_W / 2, plo + LI_W / 2)          # output through the band
    c0, c1, c2 = outs
    # NB: chain 1's gate, pad shifted off X1's strip, mcon for the NB met1 line
    xp = r6(c0["gx"] - SHIFT)
    poly_contact(cell, xp, y_nb, c0["gx"] - L / 2, c0["gx"] + L / 2, li="v")
    mcon(cell, xp, y_nb)
    # X1 -> chain 2's gate
    xp1 = r6(c1["gx"] - SHIFT)
    poly_contact(cell, xp1, y_x2, c1["gx"] - L / 2, c1["gx"] + L / 2, li="v")
    li_h(cell, c0["x"], xp1, y_x2)
    # X2 -> chain 3's gate and on to the stack's X2 pad
    xp2 = r6(c2["gx"] - SHIFT)
    poly_contact(cell, xp2, y_x2, c2["gx"] - L / 2, c2["gx"] + L / 2, li="v")
    gx = plan["gx"]
    li_h(cell, c1["x"], gx[1], y_x2)
    label(cell, "li1_label", "X2", c1["x"], y_x2)
    # X3: p strip li1 down to the X3 row, n strip by a met1 jumper
    li_v(cell, c2["x"], y_x3, c2["plo"] + LI_W / 2)
    label(cell, "li1_label", "X3", c2["x"], y_x3)
    mcon(cell, c2["x"], y_lo)
    mcon(cell, c2["x"], y_x3)
    m1_v(cell, c2["x"], y_lo, y_x3)
    # ------------------------------------------------ stack
    sl = plan["sl"]
    wN, wK = d["XMN14"][0], d["XMN20"][0]
    wP14 = d["XMP14"][0]
    xs = [r6(sl + END - GSP - CS / 2)] + [r6(x + L / 2 + GSP + CS / 2) for x in gx]   # strip licon x
    # n diffusion: one piece, K narrower (jog strip before it)
    diff(cell, "n", sl, gx[4] + L / 2 + MID_JOG - SDS, wN)
    diff(cell, "n", gx[4] + L / 2, plan["n_end"], wK)
    # p of MP14 (DC column): VPWR | DC | DYN
    diff(cell, "p", sl, r6(gx[0] + L / 2 + END), wP14)
    poly_col(cell, gx[0], L, YN0 - ENDCAP, YP1 + ENDCAP)
    strip(cell, "n", xs[0], wN, rail=True)
    strip(cell, "p", xs[0], wP14, rail=True)
    ft1 = strip(cell, "n", xs[1], wN)
    dyn_p = strip(cell, "p", xs[1], wP14)
    dyn_m = strip(cell, "n", xs[3], wN)
    ft2 = strip(cell, "n", xs[5], wK)
    dyn_e = strip(cell, "n", xs[6], wK)
    # FT row
    li_v(cell, xs[1], ft1[1] - LI_W, y_ft)
    li_v(cell, xs[5], ft2[1] - LI_W, y_ft)
    li_h(cell, xs[1], xs[5], y_ft)
    # n-only columns with their staircase pads
    for k, y in ((1, y_x2), (2, y_n), (3, y_nb), (4, y_x3)):
        poly_col(cell, gx[k], L, YN0 - ENDCAP, y)
        poly_contact(cell, gx[k], y, gx[k] - L / 2, gx[k] + L / 2, li="h")
    mcon(cell, gx[2], y_n)
    mcon(cell, gx[3], y_nb)
    mcon(cell, gx[4], y_x3)
    label(cell, "li1_label", "N", gx[2], y_n)
    label(cell, "li1_label", "NB", gx[3], y_nb)
    m1_h(cell, c2["x"], gx[4], y_x3)
    # K column: MN20 (L 0.15) below, MP16 (L 0.5) above: DYN [K] VPWR in p
    lk = d["XMP16"][1]
    wp16 = d["XMP16"][0]
    kxg = gx[5]
    poly_col(cell, kxg, L, YN0 - ENDCAP, YP1 - wp16)
    poly_col(cell, kxg, lk, YP1 - wp16 - ENDCAP, YP1 + ENDCAP)
    diff(cell, "p", kxg - lk / 2 - END, kxg + lk / 2 + END, wp16)
    x16l, x16r = r6(kxg - lk / 2 - GSP - CS / 2), r6(kxg + lk / 2 + GSP + CS / 2)
    strip(cell, "p", x16l, wp16)
    strip(cell, "p", x16r, wp16, rail=True)
    # K pad: right of the column so its landing clears the X3 pad's corner (poly.space)
    xkp = r6(kxg + 0.01)
    poly_contact(cell, xkp, y_x2, kxg - L / 2, kxg + L / 2, li="h")
    # DC: pad on its column, pin on the grid left of it (clear of X3's li1)
    poly_contact(cell, gx[0], y_dc, gx[0] - L / 2, gx[0] + L / 2, li="h")
    xmin = c2["x"] + CS / 2 + LIS + LI_W / 2
    col = next(k for k in range(200) if pin_x(k) >= xmin - 1e-9)
    li_h(cell, pin_x(col), gx[0], y_dc)
    _pin(cell, "DC", pin_x(col), y_dc)
    # DYN top row: MP14 drain to MP16 drain, on to the riser
    x_r = r6(gx[4] + CS / 2 + M1EE + M1S + M1W / 2)
    li_h(cell, xs[1], x_r, y_dyn)
    mcon(cell, x_r, y_dyn)
    m1_v(cell, x_r, y_lo, y_dyn)
    # ------------------------------------------------ K / ERR inverters
    kx = plan["kx"]
    wn19, wp15, wn21, wp17 = d["XMN19"][0], d["XMP15"][0], d["XMN21"][0], d["XMP17"][0]
    g1 = r6(kx + END + L / 2)
    g2 = r6(g1 + L + MID_JOG)
    for row, wa, wb in (("n", wn19, wn21), ("p", wp15, wp17)):
        diff(cell, row, kx, g1 + L / 2 + MID_JOG, wa)
        diff(cell, row, g2 - L / 2 - MID_JOG + SDS, g2 + L / 2 + END, wb)
    for x in (g1, g2):
        poly_col(cell, x, L, YN0 - ENDCAP, YP1 + ENDCAP)
    xk, xrail, xerr = r6(kx + END - GSP - CS / 2), r6(g1 + L / 2 + GSP + CS / 2), r6(g2 + L / 2 + GSP + CS / 2)
    kn = strip(cell, "n", xk, wn19)
    kp = strip(cell, "p", xk, wp15)
    strip(cell, "n", xrail, wn19, rail=True)
    strip(cell, "p", xrail, wp15, rail=True)
    en = strip(cell, "n", xerr, wn21)
    ep = strip(cell, "p", xerr, wp17)
    li_v(cell, xk, kn[1] - LI_W / 2, kp[0] + LI_W / 2)
    li_v(cell, xerr, en[1] - LI_W / 2, ep[0] + LI_W / 2)
    li_h(cell, kxg, xk, y_x2)                                  # K
    poly_contact(cell, xrail, y_dp, g1 - L / 2, g2 + L / 2, li="h")   # DYN bar pad
    mcon(cell, xrail, y_dp)
    m1_v(cell, xrail, y_lo, y_dp)
    # DYN low met1 line over the DYN strips
    for x in (xs[3], xs[6]):
        mcon(cell, x, y_lo)
    m1(cell, xs[3] - CS / 2 - M1EE, y_lo - CS / 2 - M1E, xrail + CS / 2 + M1EE, y_lo + CS / 2 + M1E)
    # ERR pin
    col = next(k for k in range(200) if pin_x(k) >= xerr - 1e-9)
    assert pin_x(col) + LI_W / 2 <= w + 1e-9
    y_err = pin_y(4)
    li_h(cell, xerr, pin_x(col), y_err)
    _pin(cell, "ERR", pin_x(col), y_err)
    # ------------------------------------------------ N and NB from the latch
    s4, s7 = g.s[4], g.s[7]
    xn = r6(g.g["B"]["x"] + CS / 2 + M1EE + M1S + CS / 2 + M1EE + 0.05)   # right of the B jumper
    yn0 = r6(g.y_lo + CS / 2)
    mcon(cell, xn, yn0)
    m1_v(cell, xn, yn0, y_n + M1W / 2)
    m1_h(cell, xn - M1W / 2, gx[2], y_n)
    label(cell, "li1_label", "N", xn, yn0)
    mcon(cell, s7["xc"], y_nb)
    m1_h(cell, s7["xc"], gx[3], y_nb)
    label(cell, "li1_label", "NB", s7["xc"], y_nb)
    # pins of the latch
    g.via_landing(*g.strip_pin("D", 3))
    g.strip_pin("Q", 9, +1)
    g.finish()
    npc_pairs(cell)
    return cell


def npc_pairs(cell):
    """Join npc pieces closer than npc.space pairwise by their bounding box (a cluster's
    bounding box could cover a diffusion licon: licon.4a)."""
    import klayout.db as db
    ly = cell.layout()
    li = ly.layer(*R.layer("npc"))
    boxes = [p.bbox() for p in db.Region(cell.shapes(li)).merged().each()]
    h = round(R["npc.space"] / 2 / ly.dbu)
    reg = db.Region()
    for b in boxes:
        reg.insert(b)
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            if a.enlarged(h, h).overlaps(b.enlarged(h, h)) or a.enlarged(h, h).touches(b.enlarged(h, h)):
                reg.insert(a + b)
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg.merged())


def _ft_row(y):
    return sn(y)


def _pin(cell, net, x, y):
    h = LI_W / 2
    li_box(cell, x - h, y - h, x + h, y + h)
    box(cell, "li1_pin", r6(x - h), r6(y - h), r6(x + h), r6(y + h))
    label(cell, "li1_label", net, x, y)
