"""RZ2DFFS: Razor II flip-flop with DC as an input (shared kitedge_DCGEN).

Left: the LATCHP column plan of kitedge.cells.seqgen (latch node N = M1, NB = M2, G = CLK).
Right of it the transition detector (TD), bottom-aligned n / top-aligned p diffusions:

    n  VGND|NB|X1 . VGND|X1|X2 . VGND|X2|X3 . ERR|DYN|VGND|DYN|K . DYN [K] FT [X3] P2 [NB] DYN [N] P1 [X2] FT [DC] VGND
    p  VPWR|NB|X1 . VPWR|X1|X2 . VPWR|X2|X3 . ERR|DYN|VPWR|DYN|K . VPWR [K] DYN (MP16, L 0.5)        DYN [DC] VPWR (MP14)
       (delay chain, one-gate inverters)     (ERR, K inverters)   (pulse stacks, keeper MN20/MP16, footer MN18)

The DC column sits at the right end so DC leaves on li1 straight to the right edge
(kitedge_RZ2DFF abuts a kitedge_DCGEN there, DC pin row = DCGEN's DC pin row).
The four n-only stack columns take their gate pads in the empty p area in a staircase
(X3 < X2 < NB < N, one met1 row each, landings met1.space apart): a column rising past
a neighbour's pad needs the widened series strips P1, P2; NB's and N's pads sit side by
side (wider DYN strip, pads moved apart for npc.space).
Wiring:
  * li1: FT row over the stack; X1, X2 to the next chain gate; K from the K inverter to
    the K-column pad; DYN on top (MP16 drain to MP14 drain);
  * met1 rows from the left: X3, X2 (mcon on the chain outputs), NB (mcon on the latch's
    NB strip, through the first chain gate's pad), N (mcon on the latch's N row right of
    the B jumper, up to its row); DYN: a line low over the n row on the DYN strips, up
    to the inverters' shared DYN bar pad and up right of the X2 pad to the top DYN row.
  * met2: FT' (the metastability detector's footer node) to FT, a run under the FT row;
    CLK from its pin over the top pin row to the DC pull-up's gate (clk_to_pullup).
  All met1 clear of the rails but one VPWR tab over the ERR strip's top end. The ERR pin's
  router access is the pocket of the band between the DYN riser and the met1 rows, with
  met2 free above it (the FT run lies low, the tab closes the top end).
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
from .route import li_box, li_h, li_label_at, li_v, m2, poly_contact, top_row_bridge, via_stack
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
DC_PAD_DX = 0.06                                  # DC pad centre right of the DC column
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
    for i in range(3):
        p["chain"].append(x)                       # left diff edge of one inverter
        if i < 2:
            x = r6(x + 2 * END + L + DS)
    # chain 3 (mirrored) shares its rail strip with the metastability detector's NLB
    # inverter; then the NH/NLB stack and the NH/NL inverters
    p["md"] = _md_plan(d, x)
    x = r6(p["md"]["end"] + DS)
    # ERR | DYN (MN21/MP17) | rail (jog) | DYN (MN19/MP15) | K
    p["inv"] = x
    x = r6(x + 2 * END + 2 * L + MID_JOG)
    p["inv_end"] = x
    lk = d["XMP16"][1]
    # stack: MP16 (L lk, centred on the K column) keeps diff.space from the inverters' p
    sl = r6(max(x + DS, x + DS + lk / 2 + END - (END + L / 2)))
    p["sl"] = sl
    wide = r6(PAD_X / 2 + PS - L / 2)              # a column rising past a neighbour's pad
    wdyn = r6(PAD_X + PS - L)                      # NB and N pads side by side
    gx = []
    x = r6(sl + END)
    gx.append(r6(x + L / 2)); x = r6(x + L + MID_JOG)       # K  | FT (jog from K's W)
    gx.append(r6(x + L / 2)); x = r6(x + L + wide)          # X3 | P2
    gx.append(r6(x + L / 2)); x = r6(x + L + wdyn)          # NB | DYN
    gx.append(r6(x + L / 2)); x = r6(x + L + wide)          # N  | P1
    gx.append(r6(x + L / 2)); x = r6(x + L + MID)           # X2 | FT
    gx.append(r6(x + L / 2)); x = r6(x + L + END)           # DC | VGND
    p["gx"] = gx
    p["n_end"] = x                                 # the n row ends at the VGND strip
    # the DC pin column: right of the DC pad, and where a via on the pin (the router's
    # access: met1 CS + 2 M1EE wide) keeps met1.space from the DYN riser x_r
    p["x_r"] = r6(gx[4] + CS / 2 + M1EE + M1S + M1W / 2)
    xmin = max(gx[5] + DC_PAD_DX, p["x_r"] + M1W / 2 + M1S + CS / 2 + M1EE)
    p["dc_col"] = next(k for k in range(200) if pin_x(k) >= xmin - 1e-9)
    # p row: the DC pull-up MP18 (gate CLK) shares MP14's VPWR strip: VPWR [CLK] DC. Its
    # gate column sits one pin column right of the DC pin, so the CLK via stack on its pad
    # keeps met2.space from the via stack on the DC pin (RZ2DFF's DC bridge); its poly keeps
    # poly.space from the DC pad
    lu = d["XMP18"][1]
    p["gu"] = r6(max(gx[5] + L / 2 + MID + lu / 2, gx[5] + DC_PAD_DX + PAD_X / 2 + PS + lu / 2,
                     pin_x(p["dc_col"] + 1)))
    p["end"] = r6(p["gu"] + lu / 2 + END)
    return p


# ------------------------------------------------------------------ metastability detector
# The frame's nwell edge bounds one finger: an n diffusion (bottom-aligned at YN0) keeps
# nwell.space_ndiff below it, a p diffusion (top-aligned at YP1) nwell.enc_pdiff inside it.
WN_MAX = r6(T("nwell_edge") - R["nwell.space_ndiff"] - YN0)
WP_MAX = r6(YP1 - T("nwell_edge") - R["nwell.enc_pdiff"])
ENC_D = R["licon.enc_diff"]
DEXT = R["poly.diff_ext"]


def _md_plan(d, x):
    """x plan of the metastability detector from chain 3's diffusion edge x, three
    diffusion groups:

        Q  X3 [X2] VGND|VPWR [NL] NLB                       chain 3 (mirrored), NLB inverter (MN24 / MP21)
        S  FT' [NLB] PM [NH] DYN'                           stack MN26, MN25 (n only)
        P  NH [N] VGND [N] NL  .  (VPWR [N]) NH [N] VPWR [N] NL    NH (MN22 / MP19), NL (MN23 / MP20)

    Q's output NLB and P's NH face the stack's gates (li1 rows over its end strips); NL
    returns from P's right end to Q's gate on met1 under the X3 row. N enters P on the NL
    column's pad (MP20 is narrow, its p diffusion leaves the N met1 row free below it) and
    reaches the NH column by a poly bar through the band: MP19 is too wide for a pad there.
    An MP19 wider than one p finger (WP_MAX) gets a second, p-only finger left of NH
    (VPWR [N] NH), fed from the same bar."""
    L = 0.15
    m = {}
    # Q: chain 3 mirrored (X3 left) and the NLB inverter on one rail strip; both gate pads
    # (X2 at the X2 met1 row, NL at y_m) shift onto that strip, off the output strips' li1,
    # and keep poly.space from the other column
    m["c3"] = x
    m["c3_g"] = r6(x + END + L / 2)
    m["c3_out"] = r6(m["c3_g"] - L / 2 - GSP - CS / 2)
    same = (d["XMN13"][0], d["XMP13"][0]) == (d["XMN24"][0], d["XMP21"][0])
    dq = max(L + (MID if same else MID_JOG), seqgen.SHIFT + PAD_X / 2 + PS + L / 2)
    m["q_g"] = r6(m["c3_g"] + dq)
    m["q_rail"] = sn((m["c3_g"] + m["q_g"]) / 2)
    m["q_out"] = r6(m["q_g"] + L / 2 + GSP + CS / 2)
    x = r6(m["q_g"] + L / 2 + END + DS)
    # S: FT' [NLB] PM [NH] DYN'; PM uncontacted; the two gate pads side by side, each shifted
    # outward so pads keep poly.space and their li1 (h) li.space
    (w26, l26), (w25, l25) = d["XMN26"], d["XMN25"]
    assert max(w25, w26) <= WN_MAX + 1e-9, \
        f"stack W {max(w25, w26)} above one n finger under the nwell edge ({WN_MAX})"
    req = PS if w25 == w26 else MID_JOG          # a W step in PM keeps poly.7 / poly.4
    dgg = r6(l26 / 2 + req + l25 / 2)
    sh = R.snap_up(max(0.0, (max(CS + 2 * R["li.enc_licon_end"] + LIS, PAD_X + PS) - dgg) / 2))
    m["s"] = x
    m["s_g1"] = r6(x + END + l26 / 2)
    m["s_g2"] = r6(m["s_g1"] + dgg)
    m["s_sh"] = sh
    m["s_ft"] = r6(m["s_g1"] - l26 / 2 - GSP - CS / 2)
    m["s_dyn"] = r6(m["s_g2"] + l25 / 2 + GSP + CS / 2)
    x = r6(m["s_g2"] + l25 / 2 + END + DS)
    # P: NH inverter and NL inverter sharing their rail strip
    (wn_h, ln_h), (wp_h, lp_h) = d["XMN22"], d["XMP19"]
    (wn_l, ln_l), (wp_l, lp_l) = d["XMN23"], d["XMP20"]
    assert max(wn_h, wn_l) <= WN_MAX + 1e-9, "an NH / NL nfet above one n finger"
    kp = math.ceil(round(wp_h / WP_MAX, 6))
    assert kp <= 2, f"MP19 W {wp_h}: more than two p fingers"
    wp_f = r6(wp_h / kp)
    assert abs(wp_f / R.grid - round(wp_f / R.grid)) < 1e-6, f"MP19 finger W {wp_f} off grid"
    m["kp"], m["wp_f"] = kp, wp_f
    ha = max(ln_h, lp_h) / 2
    m["p"] = x
    if kp == 2:
        m["p_vp"] = r6(x + ENC_D + CS / 2)                     # VPWR strip (p only)
        m["p_gp"] = r6(x + END + lp_h / 2)                     # p-only MP19 finger
        m["p_nh"] = r6(m["p_gp"] + lp_h / 2 + GSP + CS / 2)    # NH: p mid strip, n left end
        m["p_gh"] = r6(m["p_nh"] + CS / 2 + GSP + ha)
    else:
        m["p_nh"] = r6(x + ENC_D + CS / 2)
        m["p_gh"] = r6(x + END + ha)
    gap_n = MID if wn_h == wn_l else MID_JOG
    gap_p = MID if wp_f == wp_l else MID_JOG
    # the N pad on the NL column keeps licon.poly_space_pdiff from the rail strip's wider
    # (MP19) p part, which ends poly.diff_ext past the NH column
    pad_clr = lp_h / 2 + DEXT + R["licon.poly_space_pdiff"] + CS / 2 if wp_f > wp_l else 0.0
    m["p_gl"] = r6(m["p_gh"] + max(ln_h / 2 + gap_n + ln_l / 2, lp_h / 2 + gap_p + lp_l / 2, pad_clr))
    m["p_rn"] = r6(m["p_gh"] + ln_h / 2 + GSP + CS / 2)         # rail strip licons, n
    m["p_rp"] = r6(m["p_gh"] + lp_h / 2 + GSP + CS / 2)         # and p
    # NL's strip: GSP from the wider gate, and its li1 li.space from the N pad's li1 on the
    # NL column (a short MP20 would bring the strip closer than that)
    m["p_nl"] = r6(m["p_gl"] + max(max(ln_l, lp_l) / 2 + GSP + CS / 2, CS + LIS))
    m["end"] = r6(m["p_nl"] + CS / 2 + ENC_D)
    return m


def _jog(cell, row, xa, xb, wa, wb):
    """Diffusion of a strip between gate edges xa (left gate W wa) and xb (right gate W wb):
    the narrower W across, the wider poly.diff_ext past its own gate."""
    diff(cell, row, xa, xb, min(wa, wb))
    if wa > wb:
        diff(cell, row, xa, xa + DEXT, wa)
    elif wb > wa:
        diff(cell, row, xb - DEXT, xb, wb)


def _mixed_col(cell, x, ln, wn, lp, wp, p_from=None):
    """Poly of a column with gate length ln over the n row and lp over the p row (either
    None: no device there); the narrower runs through the band, the wider covers its
    diffusion with the endcap. p_from: a p-only column starts there (its bar)."""
    y_n1, y_p0 = r6(YN0 + (wn or 0) + ENDCAP), r6(YP1 - (wp or 0) - ENDCAP)
    if ln is None:
        poly_col(cell, x, lp, p_from, YP1 + ENDCAP)
        return
    lmin = min(ln, lp)
    poly_col(cell, x, lmin, YN0 - ENDCAP, YP1 + ENDCAP)
    if ln > lmin:
        poly_col(cell, x, ln, YN0 - ENDCAP, y_n1)
    if lp > lmin:
        poly_col(cell, x, lp, y_p0, YP1 + ENDCAP)


def draw_md(cell, d, m, rows):
    """Draw the metastability detector planned by _md_plan. rows: the TD's y_n (N met1 row),
    y_lo (DYN low met1 line), y_x3 (lowest band met1 row), y_ft (FT li1 row).
    Returns {"dyn": x of DYN' (mcon at y_lo), "ft": (x, y) of FT' via stack,
    "nl_x": x of NL's output li1 (the ERR pin clears it)}.
    FT' reaches FT on met2 drawn by the caller (a run under the FT row, clear of the ERR
    pin's access)."""
    L = 0.15
    y_n, y_lo, y_x3, y_ft = rows["y_n"], rows["y_lo"], rows["y_x3"], rows["y_ft"]
    hy = max(CS / 2 + M1E, R["via.size"] / 2 + R["via.enc_met1"])      # via stack met1 half height
    # ---------------- Q: NLB inverter (MN24 / MP21), gate NL on a pad in the band at y_m
    (wn_q, ln_q), (wp_q, lp_q) = d["XMN24"], d["XMP21"]
    assert ln_q == lp_q == L, "NLB inverter drawn with L 0.15 (one poly column width)"
    qg, c3g = m["q_g"], m["c3_g"]
    wn_c, wp_c = d["XMN13"][0], d["XMP13"][0]
    for row, wc, wq in (("n", wn_c, wn_q), ("p", wp_c, wp_q)):
        _jog(cell, row, c3g + L / 2, qg - L / 2, wc, wq)        # the shared rail strip
        diff(cell, row, qg - L / 2, qg + L / 2 + END, wq)
    poly_col(cell, qg, L, YN0 - ENDCAP, YP1 + ENDCAP)
    q_rn = strip(cell, "n", m["q_rail"], min(wn_c, wn_q), rail=True)
    strip(cell, "p", m["q_rail"], min(wp_c, wp_q), rail=True)
    # NL met1 row: over the DYN low line (met1.space between landings), Q's NL pad (licon
    # clear of its n diffusion, li1 of the rail strip's), under the FT' via stack's met1
    y_m = R.snap_up(max(y_lo + 2 * (CS / 2 + M1E) + M1S,
                        YN0 + wn_q + R["licon.poly_space_diff"] + CS / 2,
                        q_rn[1] + LIS + CS / 2 + R["li.enc_licon_end"]))
    assert y_m + M1W / 2 + M1S <= y_ft - hy + 1e-9, "NL row meets FT's via stack"
    qn = strip(cell, "n", m["q_out"], wn_q)
    qp = strip(cell, "p", m["q_out"], wp_q)
    li_v(cell, m["q_out"], qn[1] - LI_W / 2, qp[0] + LI_W / 2)          # NLB through the band
    # NL pad shifted onto the rail strip side (li.space from the NLB li1)
    assert y_m - CS / 2 >= YN0 + wn_q + R["licon.poly_space_diff"] - 1e-9
    assert y_m + CS / 2 <= YP1 - wp_q - R["licon.poly_space_pdiff"] + 1e-9
    xq = r6(qg - seqgen.SHIFT)
    poly_contact(cell, xq, y_m, qg - L / 2, qg + L / 2, li="v")
    mcon(cell, xq, y_m)
    # ---------------- S: FT' [NLB] PM [NH] DYN' (MN26, MN25), n only
    (w26, l26), (w25, l25) = d["XMN26"], d["XMN25"]
    s, g1, g2, sh = m["s"], m["s_g1"], m["s_g2"], m["s_sh"]
    diff(cell, "n", s, g1 - l26 / 2, w26)
    diff(cell, "n", g1 - l26 / 2, g1 + l26 / 2, w26)
    _jog(cell, "n", g1 + l26 / 2, g2 - l25 / 2, w26, w25)
    diff(cell, "n", g2 - l25 / 2, g2 + l25 / 2 + END, w25)
    ft = strip(cell, "n", m["s_ft"], w26)
    dyn = strip(cell, "n", m["s_dyn"], w25)
    # FT' li1 up to its via stack at the FT row
    li_box(cell, m["s_ft"] - CS / 2, ft[0], m["s_ft"] + CS / 2, max(ft[1], r6(y_ft + CS / 2)))
    ft_top = max(ft[1], r6(y_ft + CS / 2))
    # gate pads above the stack diffusion (licon.poly_space_diff) and its strips' li1
    y_pad = R.snap_up(max(YN0 + max(w25, w26) + R["licon.poly_space_diff"] + CS / 2,
                          max(ft_top, dyn[1]) + LIS + LI_W / 2))
    for g, l, cx in ((g1, l26, r6(g1 - sh)), (g2, l25, r6(g2 + sh))):
        poly_col(cell, g, l, YN0 - ENDCAP, y_pad)
        poly_contact(cell, cx, y_pad, g - l / 2, g + l / 2, li="h")
    # ---------------- P: NH (MN22 / MP19) and NL (MN23 / MP20) inverters, shared rail strip
    (wn_h, ln_h), (wp_h, lp_h) = d["XMN22"], d["XMP19"]
    (wn_l, ln_l), (wp_l, lp_l) = d["XMN23"], d["XMP20"]
    kp, wp_f = m["kp"], m["wp_f"]
    gh, gl, xnh, xnl = m["p_gh"], m["p_gl"], m["p_nh"], m["p_nl"]
    e0 = r6(xnh - CS / 2 - ENC_D)
    # n: NH | [NH col] | VGND | [NL col] | NL
    diff(cell, "n", e0, gh + ln_h / 2, wn_h)
    _jog(cell, "n", gh + ln_h / 2, gl - ln_l / 2, wn_h, wn_l)
    diff(cell, "n", gl - ln_l / 2, m["end"], wn_l)
    # p: (VPWR | [p-only col] |) NH | [NH col] | VPWR | [NL col] | NL
    if kp == 2:
        gp = m["p_gp"]
        diff(cell, "p", m["p"], gh + lp_h / 2, wp_f)
        strip(cell, "p", m["p_vp"], wp_f, rail=True)
    else:
        diff(cell, "p", e0, gh + lp_h / 2, wp_f)
    _jog(cell, "p", gh + lp_h / 2, gl - lp_l / 2, wp_f, wp_l)
    diff(cell, "p", gl - lp_l / 2, m["end"], wp_l)
    nh_n = strip(cell, "n", xnh, wn_h)
    nh_p = strip(cell, "p", xnh, wp_f)
    li_v(cell, xnh, nh_n[1] - LI_W / 2, nh_p[0] + LI_W / 2)            # NH through the band
    strip(cell, "n", m["p_rn"], min(wn_h, wn_l), rail=True)
    strip(cell, "p", m["p_rp"], min(wp_f, wp_l), rail=True)
    nl_n = strip(cell, "n", xnl, wn_l)
    nl_p = strip(cell, "p", xnl, wp_l)
    li_v(cell, xnl, nl_n[1] - LI_W / 2, nl_p[0] + LI_W / 2)            # NL through the band
    # N: pad on the NL column at the N met1 row, below MP20's diffusion
    assert y_n + CS / 2 + R["licon.poly_space_pdiff"] <= YP1 - wp_l + 1e-9, \
        f"MP20 W {wp_l}: its p diffusion reaches the N pad row"
    _mixed_col(cell, gl, ln_l, wn_l, lp_l, wp_l)
    _mixed_col(cell, gh, ln_h, wn_h, lp_h, wp_f)
    poly_contact(cell, gl, y_n, gl - min(ln_l, lp_l) / 2, gl + min(ln_l, lp_l) / 2, li="v")
    mcon(cell, gl, y_n)
    if lp_l > min(ln_l, lp_l):
        # MP20's wider poly down onto the pad: no poly notch between them (also when it is
        # narrower than the pad: the pad's edges outside the band's column would face it)
        y_top = r6(y_n + PAD_H / 2)
        if YP1 - wp_l - ENDCAP - y_top < PS:
            poly_col(cell, gl, lp_l, y_top, YP1 - wp_l - ENDCAP)
    # N to the NH column (and the p-only finger): poly bar through the band
    y_b = R.snap_up(YN0 + max(wn_h, wn_l) + SDS)
    assert y_b + L + SDS <= YP1 - max(wp_f, wp_l) + 1e-9, "no band left for the N bar"
    if ln_h > lp_h:     # MN22's wide poly ends ENDCAP over its diffusion: the bar meets it or clears it
        gap = y_b - (YN0 + wn_h + ENDCAP)
        assert gap <= 1e-9 or gap >= PS - 1e-9, "N bar a notch away from MN22's wide poly"
    x_b0 = m["p_gp"] if kp == 2 else gh
    box(cell, "poly", r6(x_b0 - L / 2), y_b, r6(gl + L / 2), r6(y_b + L))
    if kp == 2:
        _mixed_col(cell, m["p_gp"], None, None, lp_h, wp_f, p_from=y_b)
    # ---------------- wiring
    # NLB: Q's output to the stack's NLB pad; NH: P's NH strip to the stack's NH pad (li1 at
    # y_pad over the stack's end strips)
    li_h(cell, m["q_out"], r6(g1 - sh), y_pad)
    li_h(cell, r6(g2 + sh), xnh, y_pad)
    # NL: P's NL strip to Q's pad on met1 at y_m
    mcon(cell, xnl, y_m)
    m1_h(cell, xq, xnl, y_m)
    # DYN': mcon for the low DYN met1 line (drawn by the caller)
    mcon(cell, m["s_dyn"], y_lo)
    # FT': a via stack at the FT row's height, met2 to FT (by the caller)
    assert y_ft + hy + M1S <= y_x3 - M1W / 2 + 1e-9, "FT' via stack meets the X3 row"
    via_stack(cell, m["s_ft"], y_ft)
    label(cell, "li1_label", "NLB", m["q_out"], y_pad)
    label(cell, "li1_label", "NH", xnh, y_pad)
    label(cell, "li1_label", "NL", xnl, y_m)
    return {"dyn": m["s_dyn"], "ft": (m["s_ft"], y_ft), "nl_x": xnl}


def build(layout, name, n_sites=None, cell_name="RZ2DFFS", dc_pin=True):
    d = sch(cell_name)
    S = lambda n, p=None, c=True, e=0.0: ("s", n, p or n, c, e)
    items = [S("CKN"), ("g", "c0", "XMN0", "XMP0"), S("VGND", "VPWR"),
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
    g.clock_inverter("c0", 0, "CLK")
    g.clocked_pair("A", "B", 2)
    g.clock_lines()
    g.inverter_core("A", "B", "C", "Dc", 2, 3, 6, "N")
    xe, _ = g.band_pad("E", "low", -SHIFT, "y")     # Q inverter gate: X2, on met1 below

    # ------------------------------------------------ TD rows (li1 / met1 centres)
    y_ft = sn(YN0 + d["XMN14"][0] + 0.005 + LIS + LI_W / 2)   # FT row: li.space over the stack strips' li1
    y_c = r6(y_ft + LI_W + LIS)                   # X1 / X2 li1 row of the chain, K row
    y_x3 = y_c                                    # met1 rows: X3, X2, NB, N (mcon landings at met1.space)
    y_x2 = r6(y_x3 + M1_ROW)
    y_nb = r6(y_x2 + M1_ROW)
    y_n = r6(y_nb + M1_ROW)
    y_dyn = r6(y_n + LI_W + LIS)                  # DYN top li1 row
    y_dp = 1.3                                    # shared DYN pad of the inverters
    y_dc = pin_y(6)                               # DC pad / pin row (DCGEN's DC pin row)
    y_lo = r6(T("rail_width") / 2 + M1S + CS / 2 + M1E)     # low met1 line (DYN)
    y_cp = y_ft                                   # chain 2 / 3 gate pads
    assert y_dyn + LI_W / 2 + LIS <= H - LI_W / 2 + 1e-9
    assert y_dyn + CS / 2 + M1E <= H - T("rail_width") / 2 - M1S + 1e-9

    L = 0.15
    chain_w = [(d[f"XMN{k}"][0], d[f"XMP{k}"][0]) for k in (11, 12, 13)]   # NB->X1, X1->X2, X2->X3
    # ------------------------------------------------ delay chain
    outs = []
    for i, a in enumerate(plan["chain"]):
        wn_c, wp_c = chain_w[i]
        gxc = r6(a + END + L / 2)
        xr, xo = r6(a + END - GSP - CS / 2), r6(a + END + L + GSP + CS / 2)
        if i == 2:
            # mirrored: X3 | [X2] | rail strip shared with the NLB inverter (draw_md)
            xo = xr
            for row, wv in (("n", wn_c), ("p", wp_c)):
                diff(cell, row, a, gxc + L / 2, wv)
        else:
            for row, wv in (("n", wn_c), ("p", wp_c)):
                diff(cell, row, a, a + 2 * END + L, wv)
            strip(cell, "n", xr, wn_c, rail=True)
            strip(cell, "p", xr, wp_c, rail=True)
        poly_col(cell, gxc, L, YN0 - ENDCAP, YP1 + ENDCAP)
        nlo, nhi = strip(cell, "n", xo, wn_c)
        plo, phi = strip(cell, "p", xo, wp_c)
        outs.append(dict(x=xo, nhi=nhi, plo=plo, gx=gxc))
        li_v(cell, xo, nhi - LI_W / 2, plo + LI_W / 2)          # output through the band
    c0, c1, c2 = outs
    gx = plan["gx"]
    # NB: chain 1's gate, pad shifted off X1's strip, mcon on the NB met1 line
    xp = r6(c0["gx"] - SHIFT)
    poly_contact(cell, xp, y_nb, c0["gx"] - L / 2, c0["gx"] + L / 2, li="v")
    mcon(cell, xp, y_nb)
    # X1 -> chain 2's gate (li1)
    xq = r6(c1["gx"] - SHIFT)
    poly_contact(cell, xq, y_cp, c1["gx"] - L / 2, c1["gx"] + L / 2, li="v")
    li_h(cell, c0["x"], xq, y_cp)
    # X2 -> chain 3's gate: chain 3 is mirrored (its X3 strip left of the gate), so X2
    # comes on its met1 row to a pad shifted onto the shared rail strip
    assert y_x2 + CS / 2 + R["licon.poly_space_pdiff"] <= YP1 - chain_w[2][1] + 1e-9
    xq = r6(c2["gx"] + SHIFT)
    poly_contact(cell, xq, y_x2, c2["gx"] - L / 2, c2["gx"] + L / 2, li="v")
    mcon(cell, xq, y_x2)
    # X2, X3 on met1 to the stack
    mcon(cell, c1["x"], y_x2)
    m1_h(cell, xe - M1W / 2, gx[4], y_x2)
    # Q inverter (E) gate from X2: Q follows the detector's chain, never ahead of it
    g.mcon(xe, g.y_lo, ext="y")
    m1_v(cell, xe, g.y_lo + CS / 2, y_x2 + M1W / 2)
    label(cell, "li1_label", "X2", c1["x"], y_cp)
    mcon(cell, c2["x"], y_x3)
    m1_h(cell, c2["x"], gx[1], y_x3)
    label(cell, "li1_label", "X3", c2["x"], y_x3)
    # ------------------------------------------------ ERR / K inverters
    kx = plan["inv"]
    wn19, wp15, wn21, wp17 = d["XMN19"][0], d["XMP15"][0], d["XMN21"][0], d["XMP17"][0]
    ga = r6(kx + END + L / 2)                     # MN21 / MP17 (ERR)
    gb = r6(ga + L + MID_JOG)                     # MN19 / MP15 (K)
    for row, wa, wb in (("n", wn21, wn19), ("p", wp17, wp15)):
        diff(cell, row, kx, ga + L / 2 + MID_JOG - SDS, wa)
        diff(cell, row, ga + L / 2, gb + L / 2 + END, wb)
    for x in (ga, gb):
        poly_col(cell, x, L, YN0 - ENDCAP, YP1 + ENDCAP)
    xerr, xrail, xk = r6(kx + END - GSP - CS / 2), r6(ga + L / 2 + GSP + CS / 2), r6(gb + L / 2 + GSP + CS / 2)
    en = strip(cell, "n", xerr, wn21)
    ep = strip(cell, "p", xerr, wp17)
    strip(cell, "n", xrail, wn19, rail=True)
    strip(cell, "p", xrail, wp15, rail=True)
    kn = strip(cell, "n", xk, wn19)
    kp = strip(cell, "p", xk, wp15)
    li_v(cell, xk, kn[1] - LI_W / 2, kp[0] + LI_W / 2)
    li_v(cell, xerr, en[1] - LI_W / 2, ep[0] + LI_W / 2)
    poly_contact(cell, xrail, y_dp, ga - L / 2, gb + L / 2, li="h")   # DYN bar pad
    mcon(cell, xrail, y_dp)
    m1_v(cell, xrail, y_lo, y_dp)
    # ERR pin on the grid column nearest its strip, li1 clear of X3's strip on the left
    md = draw_md(cell, d, plan["md"], dict(y_n=y_n, y_lo=y_lo, y_x3=y_x3, y_ft=y_ft))
    # ERR pin on the grid column nearest its strip, li1 clear of NL's li1 on the left and
    # of K's on the right
    xmin = md["nl_x"] + CS / 2 + LIS + LI_W / 2
    col = next(k for k in range(200) if pin_x(k) >= xmin - 1e-9)
    assert pin_x(col) + LI_W / 2 + LIS <= xk - LI_W / 2 + 1e-9, "ERR pin meets K's li1"
    y_err = pin_y(5)
    li_h(cell, pin_x(col), xerr, y_err)
    _pin(cell, "ERR", pin_x(col), y_err)
    # VPWR tab over the ERR strip's top end, from the rail down to met1.space over the N row:
    # a router landing on the pin up there would find no way out but across the rail (the N
    # row below, the CLK bridge's met2 above); the pin's access is the band's pocket under
    # the met1 rows
    box(cell, "met1", r6(xerr - LI_W / 2), r6(y_n + M1W / 2 + M1S), r6(xerr + LI_W / 2),
        r6(H - T("rail_width") / 2))
    # ------------------------------------------------ stack
    sl = plan["sl"]
    wN, wK = d["XMN14"][0], d["XMN20"][0]
    wP14 = d["XMP14"][0]
    xs = [r6(sl + END - GSP - CS / 2)] + [r6(x + L / 2 + GSP + CS / 2) for x in gx]   # strip licon x
    # n diffusion: K narrower (jog strip after it), then the 1.0 um stacks and footer
    diff(cell, "n", sl, gx[0] + L / 2 + MID_JOG, wK)
    diff(cell, "n", gx[1] - L / 2 - MID_JOG + SDS, plan["n_end"], wN)
    # p of MP14 (DC column) and the DC pull-up MP18: DYN | DC | VPWR | VGND | DC
    wP18, lu = d["XMP18"]
    assert wP18 == wP14, "MP14 and MP18 share one p diffusion of one width"
    diff(cell, "p", gx[5] - L / 2 - END, plan["end"], wP14)
    poly_col(cell, gx[5], L, YN0 - ENDCAP, YP1 + ENDCAP)
    dyn_e = strip(cell, "n", xs[0], wK)
    ft1 = strip(cell, "n", xs[1], wK)
    dyn_m = strip(cell, "n", xs[3], wN)
    ft2 = strip(cell, "n", xs[5], wN)
    strip(cell, "n", xs[6], wN, rail=True)
    dyn_p = strip(cell, "p", xs[5], wP14)
    strip(cell, "p", xs[6], wP14, rail=True)
    # FT row
    li_v(cell, xs[1], ft1[1] - LI_W, y_ft)
    li_v(cell, xs[5], ft2[1] - LI_W, y_ft)
    li_h(cell, xs[1], xs[5], y_ft)
    # n-only columns with their staircase pads
    # NB's and N's pads (rows a pad height apart) move apart so their npc keeps npc.space
    npc_w = CS + 2 * R["npc.enc_polycont"]
    spread = r6(max(0.0, npc_w + R["npc.space"] - (gx[3] - gx[2])))
    px = {1: gx[1], 2: r6(gx[2] - spread + 0.06), 3: r6(gx[3] + 0.06), 4: gx[4]}
    for k, y in ((1, y_x3), (2, y_nb), (3, y_n), (4, y_x2)):
        poly_col(cell, gx[k], L, YN0 - ENDCAP, y)
        poly_contact(cell, px[k], y, gx[k] - L / 2, gx[k] + L / 2, li="h")
        mcon(cell, px[k], y)
    label(cell, "li1_label", "N", px[3], y_n)
    label(cell, "li1_label", "NB", px[2], y_nb)
    # K column: MN20 (L 0.15) below, MP16 (L 0.5) above: VPWR [K] DYN in p
    lk = d["XMP16"][1]
    wp16 = d["XMP16"][0]
    kxg = gx[0]
    poly_col(cell, kxg, L, YN0 - ENDCAP, YP1 - wp16)
    poly_col(cell, kxg, lk, YP1 - wp16 - ENDCAP, YP1 + ENDCAP)
    diff(cell, "p", kxg - lk / 2 - END, kxg + lk / 2 + END, wp16)
    x16l, x16r = r6(kxg - lk / 2 - GSP - CS / 2), r6(kxg + lk / 2 + GSP + CS / 2)
    strip(cell, "p", x16l, wp16, rail=True)
    strip(cell, "p", x16r, wp16)
    # K pad: left of the column so it clears the X3 pad (poly.space, li.space)
    xkp = r6(kxg - 0.03)
    poly_contact(cell, xkp, y_c, kxg - L / 2, kxg + L / 2, li="h")
    li_h(cell, xk, xkp, y_c)
    # DC pull-up MP18: gate CLK (pad in the band under a via stack, met2 from the CLK pin,
    # drawn below), drain on DC
    gu = plan["gu"]
    y_pu = pin_y(4)
    assert y_pu - PAD_H / 2 - SDS >= YN0 + wN - 1e-9, "MP18 pad too close to the n row"
    poly_col(cell, gu, lu, y_pu - PAD_H / 2, YP1 + ENDCAP)
    poly_contact(cell, gu, y_pu, gu - lu / 2, gu + lu / 2, li="v")
    x_pu = r6(gu + lu / 2 + GSP + CS / 2)          # MP18's drain strip: DC
    pu = strip(cell, "p", x_pu, wP18)
    # DC: pad right of its column (clear of X2's pad), li1 to the pin on the right
    xdp = r6(gx[5] + DC_PAD_DX)
    poly_contact(cell, xdp, y_dc, gx[5] - L / 2, gx[5] + L / 2, li="v")
    # the pin column (_td_plan): right of the pad, a via on the pin clear of the DYN riser
    x_r, col = plan["x_r"], plan["dc_col"]
    assert pin_x(col) + LI_W / 2 <= w + 1e-9, "no DC pin column left of the cell edge"
    li_h(cell, xdp, max(pin_x(col), x_pu), y_dc)
    li_v(cell, x_pu, y_dc - LI_W / 2, pu[0] + LI_W / 2)     # MP18's drain down to the DC row
    if dc_pin:
        _pin(cell, "DC", pin_x(col), y_dc)
    else:
        label(cell, "li1_label", "DC", pin_x(col), y_dc)
    # DYN top row: MP16 drain to MP14 drain; riser right of the X2 pad to the low line
    li_h(cell, x16r, xs[5], y_dyn)
    li_box(cell, x16r - CS / 2, y_dyn, x16r + CS / 2, YP1 - wp16 / 2)
    li_box(cell, xs[5] - CS / 2, y_dyn, xs[5] + CS / 2, max(y_dyn, dyn_p[0] + CS))   # MP14 narrower than the row
    mcon(cell, xs[5], y_dyn)
    m1_h(cell, xs[5], x_r + M1W / 2, y_dyn)
    m1_v(cell, x_r, y_lo, y_dyn + M1W / 2)
    # DYN low met1 line over the DYN strips, from the detector stack's DYN' (left of the
    # inverters' pad) to the riser
    for x in (xs[0], xs[3]):
        mcon(cell, x, y_lo)
    m1(cell, md["dyn"] - CS / 2 - M1EE, y_lo - CS / 2 - M1E, x_r + M1W / 2, y_lo + CS / 2 + M1E)
    label(cell, "li1_label", "DYN", md["dyn"], y_lo)
    label(cell, "li1_label", "K", xk, y_c)
    # FT' to FT on met2: down from FT''s via stack, along the row, up to a via stack on the
    # FT row right of the X3 pad's met1 (met1.space) and left of the DYN riser. The run lies
    # low enough that a router's via (met2 pad via.size / 2 + met2.enc_via_end high) on pin
    # row 3 or above keeps met2.space from it: the ERR pin's only met1 access is the band's
    # pocket between the DYN riser and the met1 rows, and its via to met2 lands there. A row
    # wiring DC on met2 (kitedge.checks.razor_bank) runs its trunk under the run.
    hx = max(CS / 2 + M1EE, R["via.size"] / 2 + R["via.enc_met1_end"])
    x_f = R.snap_up(px[1] + CS / 2 + M1EE + M1S + hx)
    assert x_f + hx + M1S <= x_r - M1W / 2 + 1e-9, "no room for FT's via stack"
    assert xs[1] <= x_f <= xs[5]
    xf0, yf0 = md["ft"]
    via_stack(cell, x_f, y_ft)
    hv2 = R["via.size"] / 2 + R["met2.enc_via_end"]
    y_f2 = r6(math.floor(round((pin_y(3) - hv2 - R["met2.space"] - R["met2.width"] / 2) / R.grid, 6)) * R.grid)
    assert y_f2 + R["met2.width"] / 2 <= y_ft - hv2, "FT's met2 run above its via stacks' pads"
    m2(cell, xf0, yf0, xf0, y_f2)
    m2(cell, xf0, y_f2, x_f, y_f2)
    m2(cell, x_f, y_f2, x_f, y_ft)

    # ------------------------------------------------ N and NB from the latch
    s7 = g.s[6]                                   # NB strip
    xn = r6(g.g["B"]["x"] + CS / 2 + M1EE + M1S + CS / 2 + M1EE + 0.05)   # right of the B jumper
    yn0 = r6(g.y_lo + CS / 2)
    mcon(cell, xn, yn0)
    m1_v(cell, xn, yn0, y_n + M1W / 2)
    m1_h(cell, xn - M1W / 2, px[3], y_n)
    label(cell, "li1_label", "N", xn, yn0)
    mcon(cell, s7["xc"], y_nb)
    m1_h(cell, s7["xc"], px[2], y_nb)
    label(cell, "li1_label", "NB", s7["xc"], y_nb)
    # pins of the latch
    g.via_landing(*g.strip_pin("D", 2))
    g.strip_pin("Q", 8, +1)
    g.finish()
    clk_to_pullup(cell, gu, y_pu)
    npc_pairs(cell)
    return cell


def clk_to_pullup(cell, gu, y_pu):
    """CLK on met2 from the CLK pin (left, the latch's) to MP18's gate pad (right of the DC
    column), over the top pin row (route.top_row_bridge): the top met2 is a CLK pin too, as
    on RZ2DFF, whose CLK bridge to its generator runs on the same row."""
    top_row_bridge(cell, "CLK", li_label_at(cell, "CLK"), (gu, y_pu))


def npc_pairs(cell):
    """Fill every npc gap narrower than npc.space with the box of the offending edge pair
    (a cluster's bounding box could reach a diffusion licon: licon.4)."""
    import klayout.db as db
    ly = cell.layout()
    li = ly.layer(*R.layer("npc"))
    d = round(R["npc.space"] / ly.dbu)
    reg = db.Region(cell.shapes(li)).merged()
    for _ in range(20):
        ep = reg.space_check(d)
        if ep.is_empty():
            break
        for e in ep.each():
            reg.insert(e.bbox())
        reg = reg.merged()
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg)


def _ft_row(y):
    return sn(y)


def _pin(cell, net, x, y):
    h = LI_W / 2
    li_box(cell, x - h, y - h, x + h, y + h)
    box(cell, "li1_pin", r6(x - h), r6(y - h), r6(x + h), r6(y + h))
    label(cell, "li1_label", net, x, y)
