"""Damaged copies of the freshly built cells, made at run time, for the checks that must
catch them (tests/test_damage.py). Nothing here is frozen: every copy is derived from the
cell generator's output, the rule table and the cell's own pins.

Kinds, and the check each one must fail:

  spacing_cut     on every layer with a Magic-checked spacing rule (rule table) and two
                  shapes at exactly that spacing, one shape of the lowest, leftmost such
                  pair moved one grid step towards the other; all layers in one copy, as
                  each rule names only its own layer    -> Magic drc(full), kit KLayout deck
                  (TAP and the fillers have no pair at a minimum spacing)
  contact_removed the contact(s) that are the only connection between two conductor
                  pieces that each carry a device terminal, tap or pin: one per contact
                  kind (licon on poly, licon on diffusion, licon on tap, mcon, via)
                                                              -> LVS (TAP: its well straps;
                  the fillers have no device or tap, so nothing a contact could cut)
  inputs_swapped  two input pin labels exchanged, for every pair of inputs whose roles
                  differ (a Boolean function not symmetric in them, or a sequential
                  cell's data/clock pins)                      -> LVS
  inner_node_cut  an internal net (no pin) split in two: its only contact between two
                  pieces with device terminals removed, or, where the net is a shared
                  diffusion only, that diffusion slit        -> LVS
  lef pin moved   one grid step, every signal pin             -> kitedge.views.lef.check_geometry
  liberty halved  one delay halved per timing table           -> committed-vs-regenerated diff

Connectivity is computed on the flattened cell: conductors are source/drain diffusion
(diff minus poly), tap, poly, li1, met1, met2; licon1, mcon and via join them. A group of
contacts is "the only contact" of a node when removing it disconnects the two pieces it
joins (a bridge of the conductor graph).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from itertools import combinations

import klayout.db as db

from ..cells import PREFIX, build
from ..rules import RULES
from ..views import lef as lefv

GRID = round(RULES.grid / RULES.dbu_um)          # one manufacturing grid step, dbu
# cut layer -> (the conductors it can join from below, the conductor above)
CUTS = {"licon1": (("sd", "tap", "poly"), "li1"), "mcon": (("li1",), "met1"), "via": (("met1",), "met2")}
PIN_CONDUCTORS = ("li1", "met1", "met2")


def _layer(ly: db.Layout, name: str) -> int:
    return ly.layer(*RULES.layer(name))


region = lefv.region         # merged shapes of a rule-table layer, hierarchy flattened


_KEEP: list[db.Layout] = []      # a Cell dies with its Layout: keep the ones made here


def flat(cell: str, ly: db.Layout | None = None) -> db.Cell:
    """The cell freshly generated into `ly` (a new layout if None) and flattened."""
    if ly is None:
        ly = db.Layout()
        ly.dbu = RULES.dbu_um
        _KEEP.append(ly)
    top = build(cell, ly)
    top.flatten(True)
    return top


def variant(base: db.Cell, tag: str) -> db.Cell:
    """A copy of the flat `base` in the same layout, named <base>__<tag>, for editing."""
    ly = base.layout()
    c = ly.create_cell(f"{base.name}__{tag}")
    c.copy_shapes(base)
    return c


# ---------------------------------------------------------------- connectivity
@dataclass
class Conn:
    """Conductor pieces of a flat cell and the contacts joining them."""
    nodes: list[tuple[str, db.Polygon]] = field(default_factory=list)
    # (lower node, upper node) -> [(cut layer, cut polygon)]
    joins: dict[tuple[int, int], list[tuple[str, db.Polygon]]] = field(default_factory=dict)
    terminals: set[int] = field(default_factory=set)       # device terminal, tap or pin
    pins: dict[int, set[str]] = field(default_factory=dict)  # node -> pin names on it
    gates: list[tuple[int, int, int]] = field(default_factory=list)  # (poly node, sd a, sd b)

    def neighbours(self, without: tuple[int, int] | None = None) -> dict[int, set[int]]:
        adj: dict[int, set[int]] = {i: set() for i in range(len(self.nodes))}
        for a, b in self.joins:
            if (a, b) != without:
                adj[a].add(b)
                adj[b].add(a)
        return adj

    def component(self, start: int, adj: dict[int, set[int]]) -> set[int]:
        seen, todo = {start}, [start]
        while todo:
            for m in adj[todo.pop()]:
                if m not in seen:
                    seen.add(m)
                    todo.append(m)
        return seen

    def nets(self) -> list[set[int]]:
        adj, left, out = self.neighbours(), set(range(len(self.nodes))), []
        while left:
            c = self.component(min(left), adj)
            left -= c
            out.append(c)
        return out

    def bridges(self) -> list[tuple[tuple[int, int], set[int], set[int]]]:
        """Contact groups whose removal splits a net into two pieces that both carry a
        terminal: [((lower, upper), side of lower, side of upper)]."""
        out = []
        for key in self.joins:
            adj = self.neighbours(without=key)
            a = self.component(key[0], adj)
            if key[1] in a:
                continue
            b = self.component(key[1], adj)
            if a & self.terminals and b & self.terminals:
                out.append((key, a, b))
        return out


def connectivity(top: db.Cell) -> Conn:
    ly = top.layout()
    poly, diff = region(top, "poly"), region(top, "diff")
    layers = {"sd": (diff - poly).merged(), "tap": region(top, "tap"), "poly": poly,
              "li1": region(top, "li1"), "met1": region(top, "met1"), "met2": region(top, "met2")}
    conn = Conn()
    index: dict[str, list[int]] = {}
    for name, reg in layers.items():
        for p in reg.each():
            index.setdefault(name, []).append(len(conn.nodes))
            conn.nodes.append((name, p))

    def hits(name: str, shape: db.Region) -> list[int]:
        return [i for i in index.get(name, []) if not (db.Region(conn.nodes[i][1]) & shape).is_empty()]

    for cut, (lowers, upper) in CUTS.items():
        for c in region(top, cut).each():
            cr = db.Region(c)
            lo = [i for n in lowers for i in hits(n, cr)]
            up = hits(upper, cr)
            if len(lo) == 1 and len(up) == 1:
                conn.joins.setdefault((lo[0], up[0]), []).append((cut, c))
    for g in (poly & diff).each():
        gr = db.Region(g)
        pn = hits("poly", gr)
        sd = [i for i in index.get("sd", []) if (db.Region(conn.nodes[i][1]).sized(GRID) & gr).area()]
        conn.gates.append((pn[0], *sd[:2]))
        conn.terminals.update([pn[0], *sd])
    conn.terminals.update(index.get("tap", []))
    for lay in PIN_CONDUCTORS:
        for name, pt in lefv.pin_texts(top, lay):
            for i in index.get(lay, []):
                if conn.nodes[i][1].inside(pt):
                    conn.pins.setdefault(i, set()).add(name)
                    conn.terminals.add(i)
    return conn


def _erase(cell: db.Cell, layer: str, polys: list[db.Polygon]) -> int:
    """Erase the shapes of `layer` lying inside one of `polys`; the number erased."""
    shapes = cell.shapes(_layer(cell.layout(), layer))
    reg = db.Region(polys)
    gone = [s for s in shapes.each() if not s.is_text() and (db.Region(s.polygon) - reg).is_empty()]
    for s in gone:
        shapes.erase(s)
    return len(gone)


# ---------------------------------------------------------------- damaged variants
@dataclass
class Damage:
    cell: str            # library cell
    kind: str            # contact_removed | inputs_swapped | inner_node_cut | spacing_cut
    tag: str             # unique within the cell: the variant cell is kitedge_<cell>__<tag>
    what: str            # one line saying what was done, for failure messages
    expect: tuple[str, ...] = ()    # spacing_cut: the rule names the decks must report

    @property
    def top(self) -> str:
        return f"{PREFIX}{self.cell}__{self.tag}"


def _where(p: db.Polygon) -> str:
    b = p.bbox()
    return f"({b.left * RULES.dbu_um:.3f}, {b.bottom * RULES.dbu_um:.3f})"


def _pick(cands):
    """The bridge with the fewest contacts (the only contact where there is one), then the
    lowest, leftmost: deterministic."""
    return min(cands, key=lambda c: (c[0], c[1].bbox().bottom, c[1].bbox().left))


def contact_removed(base: db.Cell, cell: str, conn: Conn) -> list[Damage]:
    """One variant per contact kind (licon on poly / diffusion / tap, mcon, via)."""
    kinds: dict[str, list] = {}
    for key, _, _ in conn.bridges():
        cuts = conn.joins[key]
        lower = conn.nodes[key[0]][0]
        kinds.setdefault(f"{cuts[0][0]}_{lower}", []).append((len(cuts), cuts[0][1], key))
    out = []
    for kind in sorted(kinds):
        n, p, key = _pick(kinds[kind])
        d = Damage(cell, "contact_removed", f"nocontact_{kind}",
                   f"{n} {kind.replace('_', ' on ')} contact(s) at {_where(p)} removed: the only join "
                   f"of {conn.nodes[key[0]][0]} and {conn.nodes[key[1]][0]}")
        v = variant(base, d.tag)
        for cut, poly in conn.joins[key]:
            assert _erase(v, cut, [poly]) == 1
        out.append(d)
    return out


def inner_node_cut(base: db.Cell, cell: str, conn: Conn) -> list[Damage]:
    """One internal net (no pin) split in two; [] when the cell has no internal net."""
    inner = [n for n in conn.nets() if n & conn.terminals and not any(i in conn.pins for i in n)]
    if not inner:
        return []
    inner_nodes = set().union(*inner)
    cands = [(len(conn.joins[k]), conn.joins[k][0][1], k) for k, _, _ in conn.bridges() if k[0] in inner_nodes]
    d = Damage(cell, "inner_node_cut", "inner_cut", "")
    v = variant(base, d.tag)
    if cands:
        n, p, key = _pick(cands)
        for cut, poly in conn.joins[key]:
            assert _erase(v, cut, [poly]) == 1
        d.what = f"internal net cut: its only {conn.joins[key][0][0]} join at {_where(p)} removed ({n} cut(s))"
        return [d]
    # the internal net is a diffusion shared by two gates in series: slit it across
    sd = [conn.nodes[i][1] for n in inner for i in n if conn.nodes[i][0] == "sd"]
    p = min(sd, key=lambda q: (q.bbox().bottom, q.bbox().left))
    b = p.bbox()
    x = (b.left + b.right) // 2 // GRID * GRID
    slit = db.Box(x, b.bottom - GRID, x + GRID, b.top + GRID)
    li = _layer(v.layout(), "diff")
    diff = db.Region(v.shapes(li)) - db.Region(slit)
    v.shapes(li).clear()
    v.shapes(li).insert(diff)
    d.what = f"internal diffusion node at {_where(p)} slit across (one grid step)"
    return [d]


def asymmetric_input_pairs(cell: str) -> list[tuple[str, str]]:
    """Pairs of inputs whose exchange changes the cell: a combinational function not
    symmetric in the two, or two pins of a sequential cell (data, clock, DC differ in role)."""
    from ..charz.spec import CELLS as SPEC
    s = SPEC[cell]
    if s.kind != "comb":
        return list(combinations(s.inputs, 2))
    from itertools import product
    out = []
    for a, b in combinations(s.inputs, 2):
        for bits in product([0, 1], repeat=len(s.inputs)):
            v = dict(zip(s.inputs, bits))
            w = {**v, a: v[b], b: v[a]}
            if any(bool(f(v)) != bool(f(w)) for f in s.py.values()):
                out.append((a, b))
                break
    return out


def inputs_swapped(base: db.Cell, cell: str) -> list[Damage]:
    out = []
    for a, b in asymmetric_input_pairs(cell):
        d = Damage(cell, "inputs_swapped", f"swap_{a}_{b}", f"pin labels {a} and {b} exchanged")
        v = variant(base, d.tag)
        n = 0
        for li in v.layout().layer_indexes():
            for s in v.shapes(li).each():
                if s.is_text() and s.text_string in (a, b):
                    s.text_string = b if s.text_string == a else a
                    n += 1
        assert n >= 2, f"{cell}: labels {a}/{b} not found"
        out.append(d)
    return out


def lvs_variants(cell: str) -> tuple[db.Layout, list[Damage]]:
    """Every connectivity damage of `cell`, each a flat cell of one layout."""
    base = flat(cell)
    conn = connectivity(base)
    dmg = contact_removed(base, cell, conn) + inner_node_cut(base, cell, conn) + inputs_swapped(base, cell)
    return base.layout(), dmg


# ---------------------------------------------------------------- spacing
def spacing_rules() -> dict[str, list]:
    """Same-layer spacing entries of the rule table that Magic checks: {layer: [Rule]}."""
    out: dict[str, list] = {}
    for r in RULES.rules.values():
        if r.kind == "spacing" and r.other is None and r.checker == "magic":
            out.setdefault(r.layer, []).append(r)
    return out


def _facing(ep: db.EdgePair) -> tuple[int, int] | None:
    """Unit step (dx, dy) from the first edge towards the second when the two edges are
    parallel, axis-aligned and face each other; None for a corner-to-corner pair."""
    a, b = ep.first, ep.second
    if a.dx() == 0 and b.dx() == 0:
        lo, hi = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y)), min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
        return ((1 if b.p1.x > a.p1.x else -1), 0) if hi > lo else None
    if a.dy() == 0 and b.dy() == 0:
        lo, hi = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x)), min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
        return (0, (1 if b.p1.y > a.p1.y else -1)) if hi > lo else None
    return None


def pair_at_minimum(reg: db.Region, rule_dbu: int):
    """(polygon to move, (dx, dy) unit step towards the other) for the lowest, leftmost
    pair of distinct polygons of `reg` whose facing edges are exactly `rule_dbu` apart;
    None when no pair sits at the minimum."""
    best = None
    for ep in reg.isolated_check(rule_dbu + 1).each():
        step = _facing(ep)
        if step is None or round(ep.distance()) != rule_dbu:
            continue
        key = (ep.first.bbox().bottom, ep.first.bbox().left, ep.first.bbox().right)
        if best is None or key < best[0]:
            best = (key, ep, step)
    if best is None:
        return None
    _, ep, step = best
    return next(q for q in reg.each() if q.touches(ep.first)), step


def klayout_name(rule: str) -> str:
    """The kit deck's category for a rule name: 'diff/tap.3' -> 'difftap.3', 'met1.2' -> 'm1.2'."""
    return rule.replace("/", "").replace("met", "m")


def magic_name(r) -> str:
    """Magic's name for a rule entry (the table's `magic:` field where the names differ)."""
    from .confirm_rules import magic_name as name
    from .rule_patterns import Gen
    return name(RULES, Gen(), r.name)


def spacing_cut(base: db.Cell, cell: str) -> list[Damage]:
    """One variant in which, on every layer with a Magic-checked spacing rule and a pair of
    shapes at exactly that spacing, one shape of the pair is moved one grid step towards
    the other. Each layer's rule names only its own shapes, so one variant carries them all."""
    v = None
    expect, what = [], []
    for layer, rules in sorted(spacing_rules().items()):
        r = max(rules, key=lambda x: x.value)
        reg = region(base, layer)
        if reg.count() < 2:
            continue
        rule_dbu = RULES.to_dbu(r.value)
        found = pair_at_minimum(reg, rule_dbu)
        if found is None:
            continue
        p, (sx, sy) = found
        move = GRID
        if v is None:
            v = variant(base, "spacing")
        li = _layer(v.layout(), layer)
        moved = (reg - db.Region(p)) + db.Region(p.moved(sx * move, sy * move))
        v.shapes(li).clear()
        v.shapes(li).insert(moved)
        expect.append(r.name)
        what.append(f"{layer} shape at {_where(p)} moved one step into its {r.value} um spacing")
    if v is None:
        return []
    return [Damage(cell, "spacing_cut", "spacing", "; ".join(what), tuple(expect))]


# ---------------------------------------------------------------- LEF text
def _macro_span(text: str, macro: str) -> tuple[int, int]:
    m = re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", text, re.M | re.S)
    if not m:
        raise KeyError(f"no MACRO {macro} in the LEF")
    return m.start(), m.end()


def move_pin(text: str, macro: str, pin: str, dx: float, dy: float = 0.0) -> str:
    """The LEF text with the first shape (RECT or POLYGON) of PIN `pin` of `macro` shifted
    by (dx, dy) um."""
    a, b = _macro_span(text, macro)
    body = text[a:b]
    p = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", body, re.M | re.S)
    if not p:
        raise KeyError(f"no PIN {pin} in {macro}")
    s = re.search(r"^\s+(RECT|POLYGON) ([^;]*);", body[p.start():p.end()], re.M)
    v = [float(x) for x in s.group(2).split()]
    v = [x + (dx if i % 2 == 0 else dy) for i, x in enumerate(v)]
    new = s.group(0).replace(s.group(2), " ".join(f"{x:.3f}" for x in v) + " ")
    i = p.start() + s.start()
    body = body[:i] + new + body[i + len(s.group(0)):]
    return text[:a] + body + text[b:]


def drop_pin(text: str, macro: str, pin: str) -> str:
    a, b = _macro_span(text, macro)
    body = re.sub(rf"^  PIN {pin}\n.*?^  END {pin}\n", "", text[a:b], flags=re.M | re.S)
    return text[:a] + body + text[b:]


def resize(text: str, macro: str, dw: float) -> str:
    a, b = _macro_span(text, macro)
    body = re.sub(r"SIZE (\S+) BY", lambda m: f"SIZE {float(m.group(1)) + dw:.3f} BY", text[a:b], count=1)
    return text[:a] + body + text[b:]


def signal_pins(text: str, macro: str) -> list[str]:
    a, b = _macro_span(text, macro)
    return re.findall(r"^  PIN (\S+)\n    DIRECTION \S+ ;\n    USE SIGNAL ;", text[a:b], re.M)


def lef_pins_moved(text: str, cell: str, step: float = RULES.grid) -> tuple[str, list[str]]:
    """Every signal pin of `cell` moved one grid step in x (a single LEF copy): (text, pins)."""
    pins = signal_pins(text, PREFIX + cell)
    for p in pins:
        text = move_pin(text, PREFIX + cell, p, step)
    return text, pins


# ---------------------------------------------------------------- Liberty text
DELAYS = ("cell_rise", "cell_fall")


def liberty_halved(text: str, cell: str) -> list[tuple[str, str]]:
    """One copy of the Liberty text per delay table of `cell` (cell_rise / cell_fall of
    every timing arc), each with one value of that table halved; the k-th table halves its
    value number 7k modulo the table size, so the copies move over the table:
    [(what, damaged text)]."""
    from ..views.liberty import _blocks
    name = PREFIX + cell
    m = re.search(rf'\bcell\s*\("{re.escape(name)}"\)\s*{{', text)
    if not m:
        raise KeyError(f"no cell {name} in the Liberty text")
    body = next(b for a, b in _blocks(text[m.start():], "cell") if a == name)
    start = m.end()
    num = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")
    out, k = [], 0
    for t in re.finditer(rf"\b({'|'.join(DELAYS)})\s*\([^)]*\)\s*{{", body):
        v = re.search(r"values\s*\((.*?)\);", body[t.end():], re.S)
        nums = list(num.finditer(v.group(1)))
        x = nums[(7 * k) % len(nums)]
        i = start + t.end() + v.start(1) + x.start()
        half = f"{float(x.group()) / 2:.6g}"
        out.append((f"{cell} {t.group(1)} table {k} value {(7 * k) % len(nums)}: {x.group()} -> {half}",
                    text[:i] + half + text[i + len(x.group()):]))
        k += 1
    return out


SIDE_BY_SIDE_UM = 100.0     # the damaged copy's offset from the cell as built (far apart)


def side_by_side(base: db.Cell, damaged: str) -> db.Cell:
    """A top cell holding `base` at the origin and the variant `damaged` SIDE_BY_SIDE_UM to
    its right, so one deck run reports both; markers are told apart by x."""
    ly = base.layout()
    top = ly.create_cell(f"{base.name}__pair")
    top.insert(db.DCellInstArray(base.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(ly.cell(damaged).cell_index(), db.DTrans(db.DVector(SIDE_BY_SIDE_UM, 0))))
    return top
