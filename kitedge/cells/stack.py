"""Complementary device stacks: vertical poly fingers shared by an nfet row (lower half)
and a pfet row (upper half), S/D strips between them, li1 on every contacted strip.

A stack is a list of groups (each one continuous diffusion) separated by breaks of at
least diff.space. A group is a list of Gate(l, wn, wp). Strips are numbered left to
right over the whole stack (a group of k gates has k + 1 strips). Per strip the caller
says, for the n row and the p row: "rail" (contacted, li1 run to VGND / VPWR),
"sig" (contacted, li1 over the licons only: route it yourself) or None (uncontacted,
e.g. the inner node of a series pair).

Gates of different W side by side share their strip (MID_JOG wide): the strip holds
the narrower W fully and the wider W from poly.space_diff off the narrower gate (a diff
jog, keeping poly.7 beyond the wider gate); its licons sit in the narrower part.

All dimensions come from RULES and the template. Coordinates in um.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from ..primitives.common import cuts_1d
from ..rules import RULES
from ..template import H, PITCH_Y, SITE, box, pin_y
from .route import LI_W, li_box

CS = RULES["licon.size"]
GSP = RULES["licon.space_gate"]
# strip widths: end strip (diff end to gate), contacted mid strip (gate to gate)
END = max(RULES["poly.diff_ext"], GSP + CS + RULES["licon.enc_diff"])
MID = 2 * GSP + CS
# a jog strip (gates of different W) holds poly.7 diff extension beyond the wider gate
# past the poly.space_diff step off the narrower one
MID_JOG = max(MID, RULES["poly.diff_ext"] + RULES["poly.space_diff"])
# n diff bottom: the drain li1 (licon.enc_diff_end + li.enc_licon_end past the diff end)
# keeps li.space from the li1 rail; also at least half diff.space off the cell edge.
YN0 = RULES.snap_up(max(LI_W / 2 + RULES["li.space"] + RULES["li.enc_licon_end"] - RULES["licon.enc_diff_end"],
                        RULES["diff.space"] / 2))
YP1 = round(H - YN0, 6)
EDGE = RULES.snap_up(max(RULES["diff.space"] / 2, RULES["nsdm.enc_diff"], RULES["psdm.enc_diff"]))
# a poly-contact licon centre keeps this far from the cell edge (npc half spacing)
PAD_EDGE = round(RULES.snap_up(RULES["npc.space"] / 2) + RULES["npc.enc_polycont"] + CS / 2, 6)
# centre distance of a licon pad (li1 LI_W wide) to another net's vertical li1 wire
PAD_CLR = round(CS / 2 + RULES["li.space"] + LI_W / 2, 6)
# li1 end of a contacted strip beyond its last licon
LI_END = RULES["li.enc_licon_end"]


@dataclass
class Gate:
    l: float
    wn: float
    wp: float
    pre: float = 0.0        # extra width of the strip left of this gate (room for a pad)


@dataclass
class Placed:
    sx: list = field(default_factory=list)      # strip licon-column centre x
    gates: list = field(default_factory=list)   # (x0, x1) per gate, left to right
    n_top: list = field(default_factory=list)   # per strip: top of its n li1 (None if uncontacted)
    p_bot: list = field(default_factory=list)   # per strip: bottom of its p li1

    def gc(self, k):
        return round((self.gates[k][0] + self.gates[k][1]) / 2, 6)


def sch(cell_name: str) -> dict:
    """{device name: (w, l)} per finger from schematics/<CELL>.spice (the sizes' one source)."""
    from ..checks.extracted import subckt_devices
    from ..tools import REPO
    devs = subckt_devices(REPO / "schematics" / f"{cell_name}.spice")
    return {d.inst: (d.w, d.l) for ds in devs.values() for d in ds}


def r6(v):
    return round(v, 6)


def _mid(a: Gate, b: Gate) -> float:
    return MID if (a.wn, a.wp) == (b.wn, b.wp) else MID_JOG


def group_length(g: list[Gate]) -> float:
    return r6(2 * END + sum(x.l for x in g) + sum(_mid(a, b) + b.pre for a, b in zip(g, g[1:])))


def stack_length(groups, breaks=None) -> float:
    breaks = breaks or [RULES["diff.space"]] * (len(groups) - 1)
    return r6(sum(group_length(g) for g in groups) + sum(breaks))


def sites_for(length: float, extra: float = 0.0) -> int:
    """Fewest sites holding `length` of diffusion with EDGE each side (+ extra)."""
    return math.ceil(round((length + 2 * EDGE + extra) / SITE, 6))


def mid_rows(wn: float, wp: float) -> list[int]:
    """Pin-grid rows whose li1 wire clears every contacted strip's li1 of n width wn / p width wp."""
    n_top = YN0 + wn - RULES["licon.enc_diff_end"] + LI_END
    p_bot = YP1 - wp + RULES["licon.enc_diff_end"] - LI_END
    lo = n_top + RULES["li.space"] + LI_W / 2
    hi = p_bot - RULES["li.space"] - LI_W / 2
    return [k for k in range(round(H / PITCH_Y)) if lo - 1e-9 <= pin_y(k) <= hi + 1e-9]


def _licons(cell, x, y0, y1):
    ys = cuts_1d(round(y0 * 1000), round(y1 * 1000), round(CS * 1000), round(RULES["licon.space"] * 1000),
                 round(RULES["licon.enc_diff_end"] * 1000))
    if not ys:
        raise ValueError(f"strip at x={x}: {y1 - y0:g} um of diff holds no licon")
    for y in ys:
        box(cell, "licon1", r6(x - CS / 2), y / 1000, r6(x + CS / 2), y / 1000 + CS)
    return ys[0] / 1000 - LI_END, ys[-1] / 1000 + CS + LI_END


def draw(cell: db.Cell, x0: float, groups, n_nets, p_nets, breaks=None) -> Placed:
    breaks = breaks or [RULES["diff.space"]] * (len(groups) - 1)
    pl = Placed()
    sds = RULES["poly.space_diff"]
    x = x0
    strips = []   # (x_left, x_right, left gate or None, right gate or None)
    for gi, g in enumerate(groups):
        xl = x
        for k, gate in enumerate(g):
            w = END if k == 0 else _mid(g[k - 1], gate) + gate.pre
            strips.append((x, x + w, g[k - 1] if k else None, gate))
            x = r6(x + w)
            pl.gates.append((x, r6(x + gate.l)))
            x = r6(x + gate.l)
        strips.append((x, r6(x + END), g[-1], None))
        x = r6(x + END)
        for row in ("n", "p"):
            reg = db.Region()
            for si, (a, b, lg, rg) in enumerate(strips[-(len(g) + 1):]):
                ws = [getattr(t, "w" + row) for t in (lg, rg) if t is not None]
                wmin, wmax = min(ws), max(ws)
                reg.insert(_dbox(row, a, b, wmin))
                if wmax > wmin:   # jog: the wider part keeps poly.space_diff off the narrower gate
                    if getattr(lg, "w" + row) < wmax:
                        reg.insert(_dbox(row, a + sds, b, wmax))
                    else:
                        reg.insert(_dbox(row, a, b - sds, wmax))
            for (gx0, gx1), gate in zip(pl.gates[-len(g):], g):
                reg.insert(_dbox(row, gx0, gx1, getattr(gate, "w" + row)))
            cell.shapes(cell.layout().layer(*RULES.layer("diff"))).insert(reg.merged())
        if gi < len(breaks):
            x = r6(x + breaks[gi])
        del xl
    ext = RULES["poly.endcap"]
    for gx0, gx1 in pl.gates:
        box(cell, "poly", gx0, r6(YN0 - ext), gx1, r6(YP1 + ext))
    # licon column centres: END/MID strips put the licon licon.space_gate off the gate
    for i, (a, b, lg, rg) in enumerate(strips):
        if lg is None:
            c = r6(b - GSP - CS / 2)
        else:
            c = r6(a + GSP + CS / 2)
        pl.sx.append(c)
        ws_n = min(t.wn for t in (lg, rg) if t is not None)
        ws_p = min(t.wp for t in (lg, rg) if t is not None)
        pl.n_top.append(None)
        pl.p_bot.append(None)
        if n_nets[i]:
            lo, hi = _licons(cell, c, YN0, YN0 + ws_n)
            li_box(cell, c - CS / 2, 0 if n_nets[i] == "rail" else lo, c + CS / 2, hi)
            pl.n_top[i] = r6(hi)
        if p_nets[i]:
            lo, hi = _licons(cell, c, YP1 - ws_p, YP1)
            li_box(cell, c - CS / 2, lo, c + CS / 2, H if p_nets[i] == "rail" else hi)
            pl.p_bot[i] = r6(lo)
    return pl


def _dbox(row, a, b, w):
    if row == "n":
        return db.DBox(a, YN0, b, YN0 + w).to_itype(0.001)
    return db.DBox(a, YP1 - w, b, YP1).to_itype(0.001)


def centre_x0(n_sites: int, length: float) -> float:
    return r6(math.floor(round((n_sites * SITE - length) / 2 / RULES.grid, 6)) * RULES.grid)
