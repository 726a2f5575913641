"""Column generator for the sequential cells (LATCHP, LATCHN, DFF).

One row of poly columns; n-fets low (top-aligned diffusion), p-fets high (bottom-aligned),
S/D strips between columns, diffusion breaks where no strip can be shared.
Wiring style (all numbers from RULES / template):
  * n<->p drain connections: vertical li1 on the strip through the middle band;
  * local gate nets: li1 on two band rows ("low", "high") with poly contacts;
  * the two clock nets: X1 (first clock-inverter output) on a met1 line above the
    p-fets, X2 (second output) on a met1 line under the n-fets; n-gate contacts sit
    under the n-diffusion, p-gate contacts above the p-diffusion;
  * each clocked pair (transmission gate A, clocked feedback B) has crossed gates:
    one net crosses in poly through the band (jog), the other by a met1 jumper.
Device widths are read from the hand schematic (schematics/<CELL>.spice).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import klayout.db as db

from ..rules import RULES
from ..template import H, SITE, T, box, frame, label, pin_x, pin_y

REPO = Path(__file__).resolve().parents[2]
R = RULES
G = R.grid


def sn(v: float) -> float:
    return round(round(v / G) * G, 6)


def snd(v: float) -> float:
    return round(math.floor(v / G + 1e-6) * G, 6)


def schematic_widths(cell: str) -> dict[str, float]:
    out = {}
    for line in (REPO / "schematics" / f"{cell}.spice").read_text().splitlines():
        m = re.match(r"^(X\S+)\s.*\sw=([\d.]+)", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


# --------------------------------------------------------------- rule shorthands
CS = R["licon.size"]
GSP = R["licon.space_gate"]
L = R["poly.width"]
ENC_D = R["licon.enc_diff"]
ENC_DE = R["licon.enc_diff_end"]
LIE = R["li.enc_licon_end"]
LIS = R["li.space"]
EP = R["licon.enc_poly"]
EPE = R["licon.enc_poly_end"]
PS = R["poly.space"]
ENDCAP = R["poly.endcap"]
M1E = R["met1.enc_mcon"]
M1EE = R["met1.enc_mcon_end"]
M1S = R["met1.space"]
M1W = R["met1.width"]
END_W = max(R["poly.diff_ext"], GSP + CS + ENC_D)      # contacted end strip
MID_W = 2 * GSP + CS                                    # contacted shared strip
BASE_PITCH = L + MID_W
PAD_W = CS + 2 * EP                                     # poly landing width
# extra strip width so two adjacent contacted gates' landings keep poly.space
EXTRA_PADS = sn(max(0.0, PAD_W + PS - BASE_PITCH))
# a band pad next to a strip whose li1 passes: shift away until li.space holds
SHIFT = sn(LIS + CS - (L / 2 + GSP + CS / 2))
# strip left of a shifted pad: keep the shifted landing poly.space from the
# neighbour's landing
EXTRA_SHIFT = sn(max(0.0, SHIFT + CS + 2 * EP + PS - BASE_PITCH))
# uncontacted strip next to a column with a band pad: landing to the neighbour's poly
EXTRA_F = sn(max(0.0, CS / 2 + EP + PS + L / 2 - (L + PS)))
# a strip between fets of different W: the wider keeps poly.diff_ext beyond its gate,
# the step stays poly.space_diff from the narrower gate
STEP_W = R["poly.diff_ext"] + R["poly.space_diff"]


def cuts(lo: float, hi: float, margin: float, size: float, space: float) -> list[float]:
    avail = hi - lo - 2 * margin
    n = int((avail + space) / (size + space) + 1e-6)
    used = n * size + (n - 1) * space
    start = lo + margin + snd((avail - used) / 2)
    return [sn(start + i * (size + space)) for i in range(n)]


def strip_li_offsets(w: float) -> tuple[float, float]:
    """li1 of a strip over a diffusion of width w: (bottom, top) offsets from the diff bottom."""
    ys = cuts(0, w, ENC_DE, CS, R["licon.space"])
    return sn(ys[0] - LIE), sn(ys[-1] + CS + LIE)


class Gen:
    """items: ("s", nnet, pnet, contacted, extra) | ("g", name, ndev, pdev) | ("b",)"""

    def __init__(self, layout, name, cellname, items, wn_min=None, wp_clk=None):
        self.ly = layout
        W = schematic_widths(cellname)
        self.items = items
        # ---- vertical plan
        rail = T("rail_width") / 2
        self.y_bot = sn(rail + M1S + M1E)                 # bottom pad / X2 line licon+mcon
        bot_li_top = self.y_bot + CS + LIE
        wn = min(W[it[2]] for it in items if it[0] == "g")
        lo, _ = strip_li_offsets(wn)
        y_nb = max(self.y_bot + CS + R["licon.poly_space_diff"], bot_li_top + LIS - lo)
        self.y_nt = sn(y_nb + wn)
        ntop = max(strip_li_offsets(W[it[2]])[1] - W[it[2]] for it in items if it[0] == "g")
        self.y_lo = sn(max(self.y_nt + R["licon.poly_space_diff"],
                           self.y_nt + ntop + LIS + LIE))               # low band row licon
        self.y_hi = sn(self.y_lo + CS + LIE + LIS)                      # high band row licon
        self.y_jog = sn(self.y_nt + ENDCAP + PS)                        # poly jog bottom
        self.y_bar = sn(self.y_lo + CS + EPE + PS)                      # poly bar bottom
        self.y_pb = sn(max(T("nwell_edge") + R["nwell.enc_pdiff"],
                           self.y_hi + CS + R["licon.poly_space_pdiff"],
                           self.y_jog + L + PS + ENDCAP, self.y_bar + L + R["poly.space_diff"]))
        wp = W[wp_clk]                      # widest p-fet with a gate contact above it
        _, ptop = strip_li_offsets(wp)
        self.y_top = sn(max(self.y_pb + wp + R["licon.poly_space_pdiff"], self.y_pb + ptop + LIS + LIE))
        self.y_line = sn(self.y_top + CS + M1E + M1S)                   # X1 met1 line bottom
        assert self.y_line + M1W <= H - rail - M1S + 1e-9, "no room for the X1 line"
        # ---- x plan
        x = sn(R["diff.space"] / 2)
        self.s, self.g = [], {}
        seg = []
        self.segs = []
        n = len(items)
        for i, it in enumerate(items):
            if it[0] == "b":
                x = sn(x + R["diff.space"])
                continue
            if it[0] == "g":
                self.g[it[1]] = dict(x=sn(x + L / 2), n=it[2], p=it[3], wn=W[it[2]], wp=W[it[3]],
                                     idx=len(self.s))
                x = sn(x + L)
                continue
            _, nn, pn, cont, extra = it
            left_end = i == 0 or items[i - 1][0] == "b"
            right_end = i == n - 1 or items[i + 1][0] == "b"
            if left_end:
                st = dict(edge=x, xc=sn(x + ENC_D + CS / 2))
                x = sn(x + END_W + extra)
            elif right_end:
                st = dict(xc=sn(x + GSP + CS / 2))
                x = sn(x + END_W)
                st["edge"] = x
            else:
                w = (MID_W if cont else PS) + extra
                gl, gr = items[i - 1], items[i + 1]
                if W[gl[2]] != W[gr[2]] or W[gl[3]] != W[gr[3]]:
                    w = max(w, STEP_W)
                st = dict(xc=sn(x + w / 2))
                x = sn(x + w)
            st.update(n=nn, p=pn, cont=cont, left_end=left_end, right_end=right_end)
            self.s.append(st)
        x = x + R["diff.space"] / 2
        self.n_sites = math.ceil(round(x / SITE, 6) - 1e-9)
        self.cell = frame(layout, name, self.n_sites)
        self.npc = db.Region()
        self._devices()

    # ---------------------------------------------------------------- primitives
    def b(self, layer, x1, y1, x2, y2):
        box(self.cell, layer, sn(min(x1, x2)), sn(min(y1, y2)), sn(max(x1, x2)), sn(max(y1, y2)))

    def li_v(self, x, y0, y1):
        self.b("li1", x - CS / 2, y0, x + CS / 2, y1)

    def li_h(self, x0, x1, y):   # y = bottom of a licon-high row
        self.b("li1", x0 - CS / 2, y, x1 + CS / 2, y + CS)

    def poly_v(self, x, y0, y1):
        self.b("poly", x - L / 2, y0, x + L / 2, y1)

    def poly_h(self, x0, x1, y):
        self.b("poly", min(x0, x1) - L / 2, y, max(x0, x1) + L / 2, y + L)

    def pad(self, x, y, orient="y", gx=None):
        """Poly contact with licon at (x, y..y+CS); poly landing joined to column gx."""
        self.b("licon1", x - CS / 2, y, x + CS / 2, y + CS)
        self.b("poly", x - CS / 2 - EP, y - EPE, x + CS / 2 + EP, y + CS + EPE)
        if gx is not None and abs(gx - x) > 1e-9:
            self.b("poly", gx - L / 2, y - EPE, x, y + CS + EPE) if gx < x else \
                self.b("poly", x, y - EPE, gx + L / 2, y + CS + EPE)
        if orient == "y":
            self.b("li1", x - CS / 2, y - LIE, x + CS / 2, y + CS + LIE)
        else:
            self.b("li1", x - CS / 2 - LIE, y, x + CS / 2 + LIE, y + CS)
        e = R["npc.enc_polycont"]
        self.npc.insert(db.DBox(x - CS / 2 - e, y - e, x + CS / 2 + e, y + CS + e).to_itype(R.dbu_um))

    def mcon(self, x, y, ext="x"):
        self.b("mcon", x - CS / 2, y, x + CS / 2, y + CS)
        ex, ey = (M1EE, M1E) if ext == "x" else (M1E, M1EE)
        self.b("met1", x - CS / 2 - ex, y - ey, x + CS / 2 + ex, y + CS + ey)

    def m1_v(self, x, y0, y1):
        self.b("met1", x - CS / 2, y0, x + CS / 2, y1)

    def m1_h(self, x0, x1, y0, y1):
        self.b("met1", x0, y0, x1, y1)

    def pin(self, net, x, y, anchor):
        """Pin on the grid point nearest (x, y); li1 bridges it to the anchor li box
        (x0, y0, x1, y1) along the pin's row, which must lie within the anchor's y range."""
        px = pin_x(round((x - SITE / 2) / SITE))
        tp = T("track_pitch")
        ax0, ay0, ax1, ay1 = anchor
        h = CS / 2
        py = pin_y(round((y - tp / 2) / tp))
        if py - h < ay0 - 1e-9 or py + h > ay1 + 1e-9:
            raise ValueError(f"pin {net}: row {py} outside the anchor {anchor}")
        self.b("li1", min(px - h, ax0), py - h, max(px + h, ax1), py + h)
        self.b("li1_pin", px - h, py - h, px + h, py + h)
        label(self.cell, "li1_label", net, px, py)
        return px, py

    def via_landing(self, px, py):
        """Make the li1 pin at (px, py) reachable from met1: an mcon there needs its met1
        (L1M1 via: CS + 2 M1E wide in x, CS + 2 M1EE in y) met1.space from the cell's
        met1. Where no such via fits on the pin column (a met1 jumper beside it), the
        pin's li1 is widened along its row towards the side with room, as far as li.space
        to other li1 and met1.space for the via allow. Call after all wiring.
        Returns the li1 landing box added (None when the pin column is free)."""
        dbu = R.dbu_um
        layer = lambda n: self.ly.layer(*R.layer(n))
        m1 = db.Region(self.cell.shapes(layer("met1"))).merged()
        li = db.Region(self.cell.shapes(layer("li1"))).merged()
        pt = db.DPoint(px, py).to_itype(dbu)
        own = db.Region([q for q in li.each() if q.inside(pt)])
        other_li = li - own
        hx, hy, h = CS / 2 + M1E, CS / 2 + M1EE, CS / 2
        bb = self.cell.dbbox()

        def ibox(x0, y0, x1, y1):
            return db.Region(db.DBox(x0, y0, x1, y1).to_itype(dbu))

        def via_ok(c):
            return (ibox(c - hx - M1S, py - hy - M1S, c + hx + M1S, py + hy + M1S) & m1).is_empty()

        def land(c):
            return (min(c - h, px - h), py - h, max(c + h, px + h), py + h)

        def li_ok(c):
            x0, y0, x1, y1 = land(c)
            return x0 >= LIS / 2 and x1 <= bb.right - LIS / 2 and \
                (ibox(x0 - LIS, y0 - LIS, x1 + LIS, y1 + LIS) & other_li).is_empty()

        if via_ok(px):
            return None
        best = None
        n = round(SITE / G)
        for d in (-1, +1):
            run = [sn(px + d * i * G) for i in range(1, n + 1)]
            ok = [c for c in run if via_ok(c) and li_ok(c)]
            if not ok:
                continue
            first = ok[0]
            far = first
            for c in run[run.index(first):]:        # the contiguous run beyond the first fit
                if not (via_ok(c) and li_ok(c)):
                    break
                far = c
            if best is None or abs(first - px) < abs(best[0] - px):
                best = (first, far)
        if best is None:
            raise ValueError(f"pin at ({px}, {py}): no room for an mcon with met1 beside it")
        box_ = land(best[1])
        self.b("li1", *box_)
        return box_

    # ---------------------------------------------------------------- devices
    def _devices(self):
        s = self.s
        gl = list(self.g.values())
        for g in gl:
            k = g["idx"]             # strip k-1 is left, k right
            left, right = s[k - 1], s[k]
            for side, y0, y1 in (("wn", self.y_nt - g["wn"], self.y_nt), ("wp", self.y_pb, self.y_pb + g["wp"])):
                x0 = left["edge"] if left["left_end"] else self._bound(g, gl, k - 1, side, -1)
                x1 = right["edge"] if right["right_end"] else self._bound(g, gl, k, side, +1)
                self.b("diff", x0, y0, x1, y1)
            self.poly_v(g["x"], self.y_nt - g["wn"] - ENDCAP, self.y_nt + ENDCAP)
            self.poly_v(g["x"], self.y_pb - ENDCAP, self.y_pb + g["wp"] + ENDCAP)
        # widths next to each strip
        for k, st in enumerate(s):
            nb = [g for g in gl if g["idx"] in (k, k + 1)]
            st["wn"] = min(g["wn"] for g in nb)
            st["wp"] = min(g["wp"] for g in nb)
            if not st["cont"]:
                continue
            yn = cuts(self.y_nt - st["wn"], self.y_nt, ENC_DE, CS, R["licon.space"])
            yp = cuts(self.y_pb, self.y_pb + st["wp"], ENC_DE, CS, R["licon.space"])
            for y in yn + yp:
                self.b("licon1", st["xc"] - CS / 2, y, st["xc"] + CS / 2, y + CS)
            st["nli"] = (sn(yn[0] - LIE), sn(yn[-1] + CS + LIE))
            st["pli"] = (sn(yp[0] - LIE), sn(yp[-1] + CS + LIE))
            self.li_v(st["xc"], *st["nli"])
            self.li_v(st["xc"], *st["pli"])
            if st["n"] == "VGND":
                self.li_v(st["xc"], 0, st["nli"][1])
            if st["p"] == "VPWR":
                self.li_v(st["xc"], st["pli"][0], H)

    def _bound(self, g, gl, k, side, d):
        """Where gate g's diffusion ends in the shared strip k (d = -1 left, +1 right)."""
        other = next(o for o in gl if o is not g and o["idx"] in (k, k + 1))
        if g[side] == other[side]:
            return self.s[k]["xc"]
        if g[side] > other[side]:
            return g["x"] + d * (L / 2 + R["poly.diff_ext"])
        return other["x"] - d * L / 2

    def finish(self):
        if not self.npc.is_empty():
            c = round(R["npc.space"] / 2 / R.dbu_um)
            pieces = list(self.npc.merged().each())
            for cl in self.npc.merged().sized(c).merged().each():
                bb = db.Box()
                for p in pieces:
                    if cl.bbox().contains(p.bbox().center()) and cl.inside(p.bbox().center()):
                        bb += p.bbox()
                self.cell.shapes(self.ly.layer(*R.layer("npc"))).insert(bb)
        return self.cell

    # ---------------------------------------------------------------- wiring blocks
    def vpass(self, k):
        """Strip k: li1 from the n strip through the band to the p strip; returns the box."""
        st = self.s[k]
        y0, y1 = st["nli"][1] - CS, st["pli"][0] + CS
        self.li_v(st["xc"], y0, y1)
        return (st["xc"] - CS / 2, y0, st["xc"] + CS / 2, y1)

    def strip_pin(self, net, k, side=0):
        """Pin on strip k's vertical li1; side +1/-1 puts it on the grid column right/left."""
        a = self.vpass(k)
        x = self.s[k]["xc"] + side * SITE / 2
        return self.pin(net, x, (self.y_lo + self.y_hi + CS) / 2, a)

    def bot_pad(self, gname, dx=0.0, mcon=True):
        g = self.g[gname]
        x = sn(g["x"] + dx)
        self.poly_v(g["x"], self.y_bot - EPE, self.y_nt - g["wn"])
        self.pad(x, self.y_bot, "y", g["x"])
        if mcon:
            self.mcon(x, self.y_bot, "x")
        return x

    def top_pad(self, gname, dx=0.0, mcon=True):
        g = self.g[gname]
        x = sn(g["x"] + dx)
        self.poly_v(g["x"], self.y_pb + g["wp"], self.y_top + CS + EPE)
        self.pad(x, self.y_top, "y", g["x"])
        if mcon:
            self.mcon(x, self.y_top, "x")
        return x

    def band_pad(self, gname, row, dx=0.0, orient="y"):
        g = self.g[gname]
        y = self.y_lo if row == "low" else self.y_hi
        x = sn(g["x"] + dx)
        self.poly_v(g["x"], self.y_nt, self.y_pb)
        self.pad(x, y, orient, g["x"])
        return x, y

    def jog(self, ga, gb, a_side):
        """Poly from gate ga's a_side ('n' or 'p') into the band, across to gb's other side."""
        xa, xb = self.g[ga]["x"], self.g[gb]["x"]
        y = self.y_jog
        if a_side == "n":
            self.poly_v(xa, self.y_nt, y + L)
            self.poly_v(xb, y, self.y_pb)
        else:
            self.poly_v(xa, y, self.y_pb)
            self.poly_v(xb, self.y_nt, y + L)
        self.poly_h(xa, xb, y)

    def clocked_pair(self, a, b, ptype):
        """ptype 1: A-n = X1 (jog A-n -> B-p), A-p = X2 jumper at A, B-n X2 pad.
           ptype 2: A-n = X2 pad, A-p = X1 pad, jog A-p -> B-n, B-p = X2 jumper at B."""
        if ptype == 1:
            self.jog(a, b, "n")
            xa = self.top_pad(a)
            self.top_pad(b)
            self.x1_pads.append(self.g[b]["x"])
            xb = self.bot_pad(b)
            self.x2_pads.append(xb)
            self.jumper(xa)
        else:
            xa = self.bot_pad(a)
            self.x2_pads.append(xa)
            self.top_pad(a)
            self.x1_pads.append(self.g[a]["x"])
            self.jog(a, b, "p")
            xb = self.top_pad(b)
            self.jumper(xb)

    def jumper(self, x):
        self.m1_v(x, self.y_bot, self.y_top + CS)
        self.x2_pads.append(x)

    def clock_inverters(self, c0, c1, s0, s2, pin_net):
        """c0: input gate (pad under the n-diff, shifted off the rail strip);
        c1: gate X1 (pad above the p-diff, shifted off the rail strip)."""
        self.x1_pads, self.x2_pads = [], []
        st0, st2 = self.s[s0], self.s[s2]
        for c in (c0, c1):
            self.poly_v(self.g[c]["x"], self.y_nt, self.y_pb)
        self.vpass(s0)
        self.vpass(s2)
        xin = self.bot_pad(c0, -SHIFT, mcon=False)
        self.pin(pin_net, xin, self.y_bot + CS / 2,
                 (xin - CS / 2, self.y_bot - LIE, xin + CS / 2, self.y_bot + CS + LIE))
        x1 = self.top_pad(c1, SHIFT)
        self.x1_pads.append(x1)
        self._x1_riser(st0)
        # X2 from the n strip of s2 down to the line
        self.li_v(st2["xc"], self.y_bot, st2["nli"][0] + CS)
        self.mcon(st2["xc"], self.y_bot, "x")
        self.x2_pads.append(st2["xc"])

    def clock_inverter(self, c0, s0, pin_net):
        """One local clock inverter (the Razor latch: half the clock-buffer energy of
        clock_inverters). The X2 line under the n-fets is the clock PIN net itself: c0's
        input pad under the n-diff (shifted onto the s0 side, as in clock_inverters) carries an
        mcon onto it. The pin is a second pad on c0's
        gate in the low band row, shifted off the s0 strip's li1 (towards c0's rail strip,
        whose li1 only runs to the rails), so no met1 covers it; X1 (c0's output) from the
        p strip of s0 up to the X1 line as in clock_inverters."""
        self.x1_pads, self.x2_pads = [], []
        st0 = self.s[s0]
        self.poly_v(self.g[c0]["x"], self.y_nt, self.y_pb)
        self.vpass(s0)
        xin = self.bot_pad(c0, -SHIFT, mcon=True)
        self.x2_pads.append(xin)
        xp, yp = self.band_pad(c0, "low", SHIFT, "y")
        pad = (xp - CS / 2, yp - LIE, xp + CS / 2, yp + CS + LIE)
        px, py = self.pin(pin_net, xp, yp + CS / 2, pad)
        self._x1_riser(st0)
        return px, py

    def _x1_riser(self, st0):
        """X1 (the first clock inverter's output) from the p strip of s0 up to its line."""
        self.li_v(st0["xc"], st0["pli"][1] - CS, self.y_top + CS)
        self.mcon(st0["xc"], self.y_top, "x")
        self.x1_pads.append(st0["xc"])

    def clock_lines(self):
        xs = self.x1_pads
        for x in xs:
            self.m1_v(x, self.y_top, self.y_line + M1W)
        self.m1_h(min(xs) - CS / 2, max(xs) + CS / 2, self.y_line, self.y_line + M1W)
        xs = self.x2_pads
        self.m1_h(min(xs) - CS / 2 - M1EE, max(xs) + CS / 2 + M1EE, self.y_bot - M1E, self.y_bot + CS + M1E)

    def inverter_core(self, a, b, c, d, s_in, s_mid, s_out, in_net):
        """Latch core after the clocked pair: s_mid (A|B) -> gate d (low row);
        s_out (right of d) -> gate c (high row). Returns the x of the s_out strip."""
        self.vpass(s_in)
        self.vpass(s_mid)
        self.vpass(s_out)
        xd, yd = self.band_pad(d, "low", -SHIFT, "y")
        self.li_h(self.s[s_mid]["xc"], xd, self.y_lo)
        xc, yc = self.band_pad(c, "high", 0.0, "x")
        self.li_h(xc, self.s[s_out]["xc"], self.y_hi)
        return xc
