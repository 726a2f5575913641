"""Test patterns for every rule-table entry: one drawn exactly at the value, one a step into violation.

Every dimension comes from the rule table (RULES): the value under test and all helper
dimensions (implant enclosure, contact enclosures, metal area, ...). The pattern shape is
chosen from the entry's `kind`; the context (which implant, which well, which contact stack)
from the entry's layer names. A pattern is a list of (layer, box) in um; `build_gds` puts
each pattern into its own cell, instanced PITCH um apart in one GDS.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import yaml

from ..rules import RULES, Rule, RuleTable

PITCH = 20.0   # um between pattern cells: far beyond any rule reach (met5 spacing 1.6)
ROW = 10       # patterns per row in the batch GDS
Box = tuple     # (x1, y1, x2, y2) in um

# Cut layers and the metal above them; the layer below is taken from the table's enclosures.
STACK_TOP = {"licon1": "li1", "mcon": "met1", "via": "met2", "via2": "met3", "via3": "met4", "via4": "met5"}
STACK_BOTTOM = {"mcon": "li1", "via": "met1", "via2": "met2", "via3": "met3", "via4": "met4"}
# licon1 lands on one of these; its implant / marker comes along.
LICON_BASE = ("diff", "tap", "poly")


def snap(x: float, rt: RuleTable = RULES) -> float:
    """Round up to the manufacturing grid (helper sizes must never fall below a rule)."""
    return rt.snap_up(x - 1e-9)


@dataclass
class Pattern:
    entry: str
    variant: str                       # "at" (drawn at the value) or "under" (one step into violation)
    value: float                       # the drawn value of the dimension under test
    shapes: list = field(default_factory=list)   # [(layer, (x1, y1, x2, y2))] um

    @property
    def cell(self) -> str:
        return f"{self.entry.replace('.', '_').replace('/', '_')}__{self.variant}"

    def add(self, layer: str, box: Box):
        x1, y1, x2, y2 = box
        self.shapes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))


class Gen:
    """Pattern generator bound to one rule table."""

    def __init__(self, rt: RuleTable = RULES):
        self.rt = rt
        self.g = rt.grid
        # optional per-entry fields the loader does not keep: `magic` (Magic's name for the
        # rule where it differs) and `well` (the well the pattern sits in, e.g. p+ diff: nwell)
        self.raw = yaml.safe_load(rt.path.read_text())["rules"]

    def opt(self, entry: str, key: str):
        return (self.raw.get(entry) or {}).get(key)

    # -- table look-ups ---------------------------------------------------
    def find(self, kind: str, layer: str, other: str | None = None, inner: str | None = None,
             stdcell: bool = False) -> list[Rule]:
        return [r for r in self.rt.rules.values() if r.kind == kind and r.layer == layer
                and r.other == other and r.inner == inner and r.stdcell == stdcell]

    def width(self, layer: str) -> float:
        r = self.find("width", layer) or self.find("exact", layer)
        return r[0].value if r else self.g

    def area(self, layer: str) -> float:
        r = self.find("area", layer)
        return r[0].value if r else 0.0

    def enc(self, layer: str, inner: str) -> tuple[float, float]:
        """(base, end) enclosure of `inner` by `layer`: the smallest and largest table value."""
        vals = [r.value for r in self.find("enclosure", layer, inner=inner)]
        return (min(vals), max(vals)) if vals else (0.0, 0.0)

    def implant(self, well: str) -> str:
        """Source/drain implant of diffusion: p+ in nwell, n+ in the substrate."""
        return "psdm" if well == "nwell" else "nsdm"

    def tap_implant(self, well: str) -> str:
        return "nsdm" if well == "nwell" else "psdm"

    # -- objects: a legal shape of a layer plus what it needs ------------
    def legal_size(self, layer: str) -> float:
        """Side of a standalone square of `layer` meeting its width and area rules."""
        return snap(max(self.width(layer) * 2, math.sqrt(self.area(layer)), 0.5))

    def diff(self, p: Pattern, box: Box, well: str | None = None):
        p.add("diff", box)
        e = self.rt["%s.enc_diff" % self.implant(well)]
        p.add(self.implant(well), grow(box, e))

    def tap(self, p: Pattern, box: Box, well: str | None = None, contact: bool = True, metal: bool = False):
        """A contacted tap (taps must be contacted: licon.16); box must hold the contact.

        metal: also mcon + met1 on it -- Magic's nwell.4 wants a metal-connected n+ tap in
        every well, and its error over a tap-less well hides other well errors (nwell.1).
        """
        p.add("tap", box)
        imp = self.tap_implant(well)
        p.add(imp, grow(box, self.enc(imp, "tap")[1] or self.enc(imp, "diff")[1]))
        if contact:
            e = self.enc("tap", "licon1")[1]
            self.cut(p, "licon1", box[0] + e, box[1] + e, base="tap", draw_base=False)
            if metal:
                self.cut(p, "mcon", box[0] + e, box[1] + e)

    def well(self, p: Pattern, box: Box):
        """An nwell with a metal-connected n+ tap in its top-left corner."""
        p.add("nwell", box)
        e, t = self.rt["nwell.enc_ntap"], self.tap_min()
        self.tap(p, (box[0] + e, box[3] - e - t, box[0] + e + t, box[3] - e), well="nwell", metal=True)

    def tap_min(self) -> float:
        """Smallest tap square holding a contact with the tap enclosure."""
        return self.width("licon1") + 2 * self.enc("tap", "licon1")[1]

    def cut(self, p: Pattern, cut: str, x0: float, y0: float, base: str | None = None,
            size: float | None = None, test: tuple | None = None, draw_base: bool = True,
            n: int = 1, pitch: float = 0.0):
        """A cut (or a row of n cuts; lower left at x0, y0) with its landing and covering layers.

        Each enclosing layer gets the table's end enclosure all round, except the layer
        under `test` = (layer, value, sides): `sides` "x" gets value left/right (and the
        end value top/bottom), "y" gets value top/bottom (and the base value left/right).
        A layer that then misses its width/area rule is grown on a side not under test.
        """
        s = size if size is not None else self.width(cut)
        cuts = [(x0 + i * pitch, y0, x0 + i * pitch + s, y0 + s) for i in range(n)]
        for c in cuts:
            p.add(cut, c)
        hull = (cuts[0][0], cuts[0][1], cuts[-1][2], cuts[-1][3])
        layers = [STACK_TOP[cut]]
        if cut == "licon1":
            base = base or "diff"
            layers.append(base)
        else:
            layers.append(STACK_BOTTOM[cut])
        if test and test[0] not in layers:
            layers.append(test[0])        # e.g. npc around a poly contact
        if cut == "licon1" and base == "poly" and "npc" not in layers:
            layers.append("npc")
        for lay in layers:
            base_e, end_e = self.enc(lay, cut)
            ex = ey = end_e
            grow_side = "top"
            if test and test[0] == lay:
                if test[2] == "x":
                    ex, ey, grow_side = test[1], end_e, "top"
                elif test[2] == "y":
                    ex, ey, grow_side = base_e, test[1], "right"
                else:
                    ex = ey = test[1]
            box = (hull[0] - ex, hull[1] - ey, hull[2] + ex, hull[3] + ey)
            box = self.fit(lay, box, grow_side)
            if lay == base and not draw_base:
                continue
            if lay == "diff":
                self.diff(p, box)
            elif lay == "tap":
                self.tap(p, box, contact=False)
            else:
                p.add(lay, box)

    def fit(self, layer: str, box: Box, side: str = "top") -> Box:
        """Grow a box on one side until it meets the layer's width and area rules."""
        x1, y1, x2, y2 = box
        w = self.width(layer) if layer in ("li1", "met1", "met2", "met3", "met4", "met5", "poly", "tap", "diff", "nwell") else 0
        a = self.area(layer)
        if side == "top":
            need = max(w, a / (x2 - x1) if a else 0)
            y2 = max(y2, y1 + snap(need))
            x2 = max(x2, x1 + w)
        else:
            need = max(w, a / (y2 - y1) if a else 0)
            x2 = max(x2, x1 + snap(need))
            y2 = max(y2, y1 + w)
        return (x1, y1, x2, y2)

    def fet(self, p: Pattern, w: float, x0: float = 0, y0: float = 0, well: str | None = None,
            ext: float | None = None, endcap: float | None = None, stdcell: bool = False) -> Box:
        """A transistor: diff of width w crossed by a poly gate; returns the gate box."""
        L = self.rt["poly.width"]
        ext = self.rt["poly.diff_ext"] if ext is None else ext
        endcap = self.rt["poly.endcap"] if endcap is None else endcap
        d = (x0, y0, x0 + 2 * ext + L, y0 + w)
        self.diff(p, d, well)
        gate = (x0 + ext, y0, x0 + ext + L, y0 + w)
        p.add("poly", (gate[0], y0 - endcap, gate[2], y0 + w + endcap))
        if well == "nwell":
            p.add("nwell", grow(d, self.rt["nwell.enc_pdiff"]))
        if stdcell:
            p.add("stdcell", grow(d, 1.0))
        return gate

    # -- one pattern per kind ---------------------------------------------
    def pattern(self, name: str, variant: str) -> Pattern:
        r = self.rt.rules[name]
        step = self.g
        v = r.value if variant == "at" else round(r.value - step, 6)
        p = Pattern(name, variant, v)
        # the entry's `pattern` field picks a style other than its kind's (e.g. butted_junction)
        getattr(self, "k_" + (self.opt(name, "pattern") or r.kind))(p, r, v)
        bbox = (min(b[0] for _, b in p.shapes), min(b[1] for _, b in p.shapes),
                max(b[2] for _, b in p.shapes), max(b[3] for _, b in p.shapes))
        if r.stdcell:
            p.add("stdcell", grow(bbox, 0.5))
        # A boundary with margin, as a real cell has: Magic clips its error search to the
        # cell bbox, and a width error (reported outside the shape) on the bbox edge is lost
        # (nwell 0.835 wide was seen clean or flagged depending on the run).
        p.add("prboundary", grow(bbox, snap(1.0 + r.value)))
        return p

    def obj(self, p: Pattern, layer: str, box: Box, well: str | None = None, near: str | None = None):
        """A standalone legal object whose `layer` shape is `box`."""
        if layer == "diff":
            self.diff(p, box, well)
        elif layer == "tap":
            self.tap(p, box, well)
        elif layer == "licon1":
            # a contact near diff is a poly contact; otherwise a diff contact
            self.cut(p, "licon1", box[0], box[1], base="poly" if near == "diff" else "diff")
        elif layer == "nwell":
            self.well(p, box)
        elif layer in STACK_TOP:
            self.cut(p, layer, box[0], box[1])
        else:
            p.add(layer, box)

    def k_width(self, p, r, v):
        L = snap(max(1.0, 2 * self.area(r.layer) / v, 3 * self.width(r.layer)))
        if r.layer == "tap":
            # a tap must be contacted, and a contact does not fit a minimum-width tap:
            # draw a contacted tap body with a finger of the width under test.
            t = self.tap_min()
            self.tap(p, (0, 0, t, t))
            p.add("tap", (0, t, v, t + L))
            p.add(self.tap_implant(None), grow((0, t, v, t + L), self.rt["psdm.enc_diff"]))
        else:
            self.obj(p, r.layer, (0, 0, v, L))

    def k_spacing(self, p, r, v):
        other = r.other or r.layer
        if r.layer == "licon1" and other == "poly":
            # contact to gate: a diff contact beside a transistor gate
            gate = self.fet(p, w=self.rt["fet.w_min"], ext=snap(v + self.width("licon1") + self.enc("diff", "licon1")[1]))
            s = self.width("licon1")
            self.cut(p, "licon1", gate[0] - v - s, gate[1] + snap((gate[3] - gate[1] - s) / 2), base="diff", draw_base=False)
            return
        if r.layer in STACK_TOP and other == r.layer:
            # two cuts sharing their landing and covering layers (as in a real contact row)
            s = self.width(r.layer)
            self.cut(p, r.layer, 0, 0, n=2, pitch=s + v)
            return
        sa, sb = self.obj_size(r.layer), self.obj_size(other)
        a = (0, 0, sa, sa)
        b = (sa + v, 0, sa + v + sb, sb)
        well = self.opt(r.name, "well")
        self.obj(p, r.layer, a, near=other, well=well)
        self.obj(p, other, b, near=r.layer, well=well)
        if not {r.layer, other} & {"nsdm", "psdm"}:   # implants under test stay as drawn
            self.clip_implants(p, snap(sa + v / 2))
        if well == "nwell":
            p.add("nwell", grow((0, 0, b[2], max(sa, sb)), self.rt["nwell.enc_pdiff"]))

    def obj_size(self, layer: str) -> float:
        if layer == "tap":
            return self.tap_min()
        if layer in STACK_TOP:
            return self.width(layer)
        if layer == "nwell":
            return snap(2 * self.width("nwell"))
        return self.legal_size(layer)

    def clip_implants(self, p: Pattern, xmid: float):
        """Two implants of different type must not overlap: split them at the middle of the gap;
        two of the same type are merged (a sliver between them would break implant spacing)."""
        kinds = {l for l, b in p.shapes if l in ("nsdm", "psdm")}
        if len(kinds) == 1:         # one implant for both objects: one rectangle over both
            k = kinds.pop()
            bs = [b for l, b in p.shapes if l == k]
            p.shapes[:] = [(l, b) for l, b in p.shapes if l != k]
            p.add(k, (min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs)))
        if len(kinds) < 2:
            return
        out = []
        for l, (x1, y1, x2, y2) in p.shapes:
            if l in ("nsdm", "psdm"):
                if x1 < xmid < x2:
                    x1, x2 = (x1, xmid) if x1 < xmid - 1e-9 and (x1 + x2) / 2 < xmid else (xmid, x2)
            out.append((l, (x1, y1, x2, y2)))
        p.shapes[:] = out

    def k_enclosure(self, p, r, v):
        inner, lay = r.inner, r.layer
        base_e, end_e = self.enc(lay, inner)
        sides = "all" if base_e == end_e else ("x" if r.value == base_e else "y")
        if inner in STACK_TOP:          # a cut: the tested layer is one of its stack
            base = lay if lay in LICON_BASE else ("poly" if lay == "npc" else None)
            self.cut(p, inner, 0, 0, base=base, test=(lay, v, sides))
        elif inner == "gate":           # e.g. hvtp around a pfet gate
            gate = self.fet(p, w=self.rt["fet.w_min"], well="nwell")
            p.add(lay, grow(gate, v))
            p.shapes[:] = [(l, self.fit("nwell", b) if l == "nwell" else b) for l, b in p.shapes]
        elif lay == "nwell":            # a p+ diff / n+ tap inside the well
            s = self.obj_size(inner)
            box = (0, 0, s, s)
            self.obj(p, inner, box, well="nwell")
            # the well must also meet its width: grow it up and right, keep left/bottom at v
            p.add("nwell", self.fit("nwell", grow(box, v)))
        else:                           # an implant around diff or tap: the implant it takes in a well
            well = "nwell" if lay == (self.implant if inner == "diff" else self.tap_implant)("nwell") else None
            s = self.obj_size(inner)
            box = (0, 0, s, s)
            self.obj(p, inner, box, well=well)
            p.shapes[:] = [(l, b) for l, b in p.shapes if l != lay]   # redraw the implant at v
            p.add(lay, grow(box, v))
            if well:
                p.add("nwell", self.fit("nwell", grow(box, self.rt["nwell.enc_pdiff"])))

    def k_butted_junction(self, p, r, v):
        """The diff / opposite-type tap pair Magic's butted-junction checks measure.

        Magic encodes nsd.5a/5b and psd.5a/5b (implant enclosure of diff / tap, 0.125) as
        edge checks between p-diff and n-tap (nsd) or n-diff and p-tap (psd): no tap within
        the value of a diff edge, and no diff within it of a tap edge, unless they butt.
        Drawn: a contacted tap with a diff above it, `v` apart; each implant encloses its own
        object and the two implants meet half-way in the gap. nsdm entries: p-diff and n-tap
        in an nwell; psdm entries: n-diff and p-tap in the substrate. A non-butting diff-tap
        gap under 0.27 is also diff/tap.3 in both decks (entry field `at_also`).
        """
        nw = r.layer == "nsdm"
        timp, dimp = self.tap_implant("nwell" if nw else None), self.implant("nwell" if nw else None)
        t = self.tap_min()
        et, ed = self.rt[timp + ".enc_tap"], self.rt[dimp + ".enc_diff"]
        w = snap(max(self.width("diff"), 0.5))
        p.add("tap", (0, 0, t, t))
        e = self.enc("tap", "licon1")[1]
        self.cut(p, "licon1", e, e, base="tap", draw_base=False)
        self.cut(p, "mcon", e, e)               # metal-connected tap (nwell.4 / LU.2,3 context)
        split = t + snap(v / 2)
        p.add("diff", (0, t + v, t, t + v + w))
        p.add(timp, (-et, -et, t + et, split))
        p.add(dimp, (-ed, split, t + ed, t + v + w + ed))
        if nw:
            p.add("nwell", self.fit("nwell", grow((0, 0, t, t + v + w), self.rt["nwell.enc_pdiff"])))

    def k_extension(self, p, r, v):
        w = self.rt["fet.w_min"]
        if r.layer == "diff":           # diff beyond the gate (source/drain length)
            self.fet(p, w, ext=v)
        else:                           # poly beyond diff (endcap)
            self.fet(p, w, endcap=v)

    def k_area(self, p, r, v):
        # at value: a rectangle of exactly the area, sides on grid, short side >= min width;
        # under: the long side one grid step shorter (the smallest on-grid step down).
        w, L = area_rect(r.value, self.width(r.layer), self.g)
        if p.variant != "at":
            L = round(L - self.g, 6)
        p.value = round(w * L, 6)
        self.obj(p, r.layer, (0, 0, w, L))

    def k_exact(self, p, r, v):
        base = "diff" if r.layer == "licon1" else None
        self.cut(p, r.layer, 0, 0, base=base, size=v)

    def k_device(self, p, r, v):
        self.fet(p, w=v)


def area_rect(area: float, wmin: float, g: float) -> tuple[float, float]:
    """On-grid w x L with w*L == area exactly and w >= wmin (w as small as possible)."""
    n = round(area / (g * g))
    for a in range(math.ceil(wmin / g - 1e-9), int(math.isqrt(n)) + 1):
        if n % a == 0:
            return round(a * g, 6), round(n // a * g, 6)
    raise ValueError(f"area {area} has no on-grid rectangle with width >= {wmin}")


def grow(b: Box, d: float) -> Box:
    return (b[0] - d, b[1] - d, b[2] + d, b[3] + d)


def center(b: Box) -> tuple[float, float]:
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def patterns(rt: RuleTable = RULES, names=None) -> list[Pattern]:
    gen = Gen(rt)
    return [gen.pattern(n, v) for n in (names or rt.rules) for v in ("at", "under")]


def origin(i: int) -> tuple[float, float]:
    return (i % ROW) * PITCH, (i // ROW) * PITCH


def build_gds(pats: list[Pattern], path: Path, rt: RuleTable = RULES, top: str = "TOP") -> Path:
    """One cell per pattern, instanced at origin(i) in `top`."""
    ly = kdb.Layout()
    ly.dbu = rt.dbu_um
    t = ly.create_cell(top)
    idx = {}
    for i, p in enumerate(pats):
        c = ly.create_cell(p.cell)
        for lay, (x1, y1, x2, y2) in p.shapes:
            if any(abs(x / rt.grid - round(x / rt.grid)) > 1e-6 for x in (x1, y1, x2, y2)):
                raise ValueError(f"pattern {p.cell}: {lay} box {(x1, y1, x2, y2)} off grid")
            if lay not in idx:
                idx[lay] = ly.layer(*rt.layer(lay))
            c.shapes(idx[lay]).insert(kdb.Box(*(rt.to_dbu(round(x, 6)) for x in (x1, y1, x2, y2))))
        x, y = origin(i)
        t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(rt.to_dbu(x), rt.to_dbu(y))))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
