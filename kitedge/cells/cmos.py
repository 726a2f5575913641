"""Static CMOS family generator: NANDn, NORn, AOI/OAI, AND/OR (= NAND/NOR + inverter).

A cell is its hand schematic (schematics/<CELL>.spice) plus one short description, the
left-to-right order of the poly columns by gate net, e.g. NAND3 "C B A" (A at the output
side), AND2 "A B XN" (the output inverter's gate is the inner net XN):

    "NAND3": ("cmos", {"order": "C B A"})

From the schematic and the order the generator finds, per row, which device sits on each
column and so the net of every source/drain strip (one diffusion per row; a break where
two neighbouring columns share no net in a row), the sizes (W, L per device), which
strips are contacted (rails; nets that reach more than one strip, a gate or a pin;
an inner series node of two neighbouring devices stays uncontacted) and the pins
(inputs: nets on gates; outputs: the other ports).

The band between the n and the p row is wired by `plan()`: every net that needs wiring
(a pin, a gate pad, or strips to join) gets one horizontal li1 line on a pin-grid row,
li1 risers from its strips up / down to it (a met1 jumper instead where an li1 riser would
cross another net's line), a poly pad for each of its gates (on the line, or moved off
it by less than a wire width where the licon must keep off a diffusion or another pad:
an li1 stub joins them) and, for a port, a pin on a pin-grid point of the line. `plan()`
searches rows, pad positions, pin columns and riser kinds for the cheapest arrangement
(fewest met1 jumpers, then shortest lines) whose shapes keep the rule table's spacings
(li1, poly, met1, pad licon to diffusion, cell edge, the router's via landing on each pin
clear of the rails and of other nets' jumpers); Magic and the KLayout deck then judge the
result like any other cell's. All numbers come from the rule table and the template.
A jumper's met1 that covers its net's own pin is also a met1 pin (as in OR4 and XOR2).
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import share
from ..rules import RULES
from ..template import H, SITE, T, box, frame, pin_x, pin_y
from .or4 import jumper, jumper_pin, m1_lo, npc_close
from .route import LI_W, li_box, pin, poly_contact
from .stack import CS, PAD_EDGE, YN0, YP1, Gate, centre_x0, draw, r6, sites_for, stack_length

RAILS = {"VGND": "n", "VPWR": "p"}
BODY = ("VPB", "VNB")
h = LI_W / 2
LI_SP = RULES["li.space"]
PO_SP = RULES["poly.space"]
M1_SP = RULES["met1.space"]
EP, EPE = RULES["licon.enc_poly"], RULES["licon.enc_poly_end"]
PAD_HX, PAD_HY = CS / 2 + EP, CS / 2 + EPE                # poly pad half sizes
PAD_LI = CS / 2 + RULES["li.enc_licon_end"]               # li1 pad half length (along x)
M1_HX = CS / 2 + RULES["met1.enc_mcon"]                   # met1 jumper half width
M1_EY = CS / 2 + RULES["met1.enc_mcon_end"]               # met1 beyond an mcon centre
ENDCAP = RULES["poly.endcap"]
EPS = 1e-6


class PlanError(ValueError):
    pass


# ------------------------------------------------------------------ schematic -> columns
@dataclass
class Dev:
    name: str
    d: str
    g: str
    s: str
    w: float
    l: float


def _schematic(cell: str):
    from ..checks.extracted import subckt_devices, subckt_ports
    from ..tools import REPO
    path = REPO / "schematics" / f"{cell}.spice"
    sub = f"kitedge_{cell}"
    ports = subckt_ports(path, sub)
    devs = subckt_devices(path)[sub]
    rows = {"n": [], "p": []}
    for x in devs:
        row = "n" if "nfet" in x.model else "p"
        d, g, s, _ = x.nodes
        rows[row].append(Dev(x.inst, d, g, s, x.w, x.l))
    return ports, rows


def columns(order: list[str], rows: dict[str, list[Dev]]):
    """Place one n and one p device on each column (gate net order[k]) so that neighbours
    share a strip where they can. Returns (groups, nets): groups = lists of column
    indexes (one diffusion each), nets[row] = strip nets left to right (len(order) +
    number of groups entries), and devs[row][k] = the device on column k."""
    for row in rows:
        gates = sorted(d.g for d in rows[row])
        if gates != sorted(order):
            raise PlanError(f"order {' '.join(order)} does not name the {row}fet gates "
                            f"{' '.join(gates)} one each")
    best = None

    def place(k, used, prev, acc, breaks):
        nonlocal best
        if best is not None and breaks >= best[0]:
            return
        if k == len(order):
            best = (breaks, list(acc))
            return
        opts = []
        for dn in [d for d in rows["n"] if d.g == order[k] and d.name not in used]:
            for dp in [d for d in rows["p"] if d.g == order[k] and d.name not in used]:
                for on in ((dn.s, dn.d), (dn.d, dn.s)):
                    for op in ((dp.s, dp.d), (dp.d, dp.s)):
                        shared = prev is not None and prev == (on[0], op[0])
                        opts.append((0 if shared or k == 0 else 1, dn, dp, on, op))
        for brk, dn, dp, on, op in sorted(opts, key=lambda o: o[0]):
            acc.append((brk, dn, dp, on, op))
            place(k + 1, used | {dn.name, dp.name}, (on[1], op[1]), acc, breaks + brk)
            acc.pop()

    place(0, frozenset(), None, [], 0)
    groups, nets, devs = [], {"n": [], "p": []}, {"n": [], "p": []}
    for k, (brk, dn, dp, on, op) in enumerate(best[1]):
        if k == 0 or brk:
            groups.append([])
            nets["n"].append(on[0])
            nets["p"].append(op[0])
        groups[-1].append(k)
        nets["n"].append(on[1])
        nets["p"].append(op[1])
        devs["n"].append(dn)
        devs["p"].append(dp)
    return groups, nets, devs


# ------------------------------------------------------------------ geometry helpers
@dataclass(frozen=True)
class R:
    x0: float
    y0: float
    x1: float
    y1: float

    def dist(self, o: "R") -> float:
        dx = max(0.0, max(o.x0 - self.x1, self.x0 - o.x1))
        dy = max(0.0, max(o.y0 - self.y1, self.y0 - o.y1))
        return math.hypot(dx, dy)


def _apart(a: list[R], b: list[R], space: float) -> bool:
    return all(p.dist(q) >= space - EPS for p in a for q in b)


@dataclass
class Wiring:
    net: str
    row: int
    pads: list = field(default_factory=list)       # (gate column, cx, cy)
    pin_col: int | None = None
    risers: list = field(default_factory=list)     # (row "n"/"p", strip, "li"/"m1")
    li: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    m1: list = field(default_factory=list)
    pinbox: R | None = None
    cost: float = 0.0
    reach: R | None = None


@dataclass
class Frame:
    """What plan() needs of the drawn stack."""
    width: float
    n_sites: int
    sx: list
    gates: list
    n_top: list
    p_bot: list
    diff: list            # (row, R) diffusion rectangles
    fixed_li: list        # (net, R): strip li1 already drawn


def _options(net: str, need: dict, fr: Frame, rows: list[int]):
    """Every wiring of `net` alone that keeps clear of the fixed shapes, cheapest first."""
    strips = need["strips"]      # [(row, strip)]
    gates = need["gates"]        # [column]
    is_pin = need["pin"]
    out = []
    pad_x = {k: _pad_candidates(k, fr) for k in gates}
    for row in rows:
        y = pin_y(row)
        pads_ok = {k: _pad_spots(k, pad_x[k], y, fr) for k in gates}
        if any(not v for v in pads_ok.values()):
            continue
        for pads in itertools.product(*[[(k, *c) for c in pads_ok[k]] for k in gates]):
            for kinds in itertools.product(("li", "m1"), repeat=len(strips)):
                base_xs = [fr.sx[i] for _, i in strips] + [cx for _, cx, _ in pads]
                cols = list(range(fr.n_sites)) if is_pin else [None]
                for col in cols:
                    w = _build(net, row, list(pads), col, list(zip(strips, kinds)), fr, base_xs)
                    if w is None:
                        continue
                    out.append(w)
    out.sort(key=lambda w: w.cost)
    return out


def _pad_spots(k, xs, y, fr, keep=3):
    """Pad centres for gate k on a line at y: on the line where the rules allow, else
    moved off it (up to a wire width; an li1 stub joins pad and line). Of the positions
    along the gate, the `keep` nearest its centre and the two outermost."""
    dys = (0.0,) + tuple(s * d for d in (0.01, 0.03, 0.05, 0.08, 0.12, 0.16) for s in (1, -1))
    ok = []
    for cx in xs:
        cy = next((r6(y + dy) for dy in dys if _pad_ok(k, cx, r6(y + dy), fr)), None)
        if cy is not None:
            ok.append((cx, cy))
    if len(ok) <= keep + 2:
        return ok
    by_x = sorted(ok)
    return list(dict.fromkeys(ok[:keep] + [by_x[0], by_x[-1]]))


def _pad_candidates(k: int, fr: Frame) -> list[float]:
    gx0, gx1 = fr.gates[k]
    c = r6((gx0 + gx1) / 2)
    cands = {c}
    g = 4 * RULES.grid
    # an arm beyond the gate, where no neighbouring gate is in the way (end columns)
    for sgn in (-1, 1):
        for step in range(1, 20):
            cands.add(r6(c + sgn * step * g))
    return sorted(cands, key=lambda x: abs(x - c))


def _pad_poly(k, cx, y, fr):
    gx0, gx1 = fr.gates[k]
    return R(min(cx - PAD_HX, gx0), y - PAD_HY, max(cx + PAD_HX, gx1), y + PAD_HY)


def _pad_ok(k, cx, y, fr) -> bool:
    if cx < PAD_EDGE - EPS or cx > fr.width - PAD_EDGE + EPS:
        return False
    p = _pad_poly(k, cx, y, fr)
    for j, (gx0, gx1) in enumerate(fr.gates):
        if j != k and p.dist(R(gx0, YN0 - ENDCAP, gx1, YP1 + ENDCAP)) < PO_SP - EPS:
            return False
    lic = R(cx - CS / 2, y - CS / 2, cx + CS / 2, y + CS / 2)
    for row, d in fr.diff:
        sp = RULES["licon.poly_space_diff"] if row == "n" else RULES["licon.poly_space_pdiff"]
        if lic.dist(d) < sp - EPS:
            return False
        if p.dist(d) < RULES["poly.space_diff"] - EPS:
            return False
    return True


def _build(net, row, pads, col, risers, fr: Frame, base_xs) -> Wiring | None:
    y = pin_y(row)
    w = Wiring(net, row, pads, col, [(r, i, kind) for (r, i), kind in risers])
    xs = list(base_xs)
    if col is not None:
        xs.append(pin_x(col))
    line = R(min(xs) - h, y - h, max(xs) + h, y + h)
    li = [line]
    for k, cx, cy in pads:
        li.append(R(cx - PAD_LI, min(y, cy) - h, cx + PAD_LI, max(y, cy) + h))
        w.poly.append(_pad_poly(k, cx, cy, fr))
    # two pads of this net (neighbouring gates of one net, as in a stacked stage): poly.space
    # apart, or one merged bar (same height, touching) whose two licons keep licon.space
    for i, (_, cx, cy) in enumerate(pads):
        for j in range(i):
            d = w.poly[i].dist(w.poly[j])
            merged = (d < EPS and abs(cy - pads[j][2]) < EPS
                      and abs(cx - pads[j][1]) >= CS + RULES["licon.space"] - EPS)
            if d < PO_SP - EPS and not merged:
                return None
    n_m1 = 0
    for r, i, kind in w.risers:
        x = fr.sx[i]
        if r == "n":
            end = fr.n_top[i]
            if kind == "li":
                li.append(R(x - h, end - CS, x + h, y + h))
            else:
                ym = r6(end - RULES["li.enc_licon_end"] - CS / 2)
                if ym < m1_lo() - EPS or ym > y - EPS:
                    return None
                w.m1.append(R(x - M1_HX, ym - M1_EY, x + M1_HX, y + M1_EY))
                n_m1 += 1
        else:
            end = fr.p_bot[i]
            if kind == "li":
                li.append(R(x - h, y - h, x + h, end + CS))
            else:
                ym = r6(end + RULES["li.enc_licon_end"] + CS / 2)
                if ym < y + EPS or ym + M1_EY > H - T("rail_width") / 2 - M1_SP + EPS:
                    return None
                w.m1.append(R(x - M1_HX, y - M1_EY, x + M1_HX, ym + M1_EY))
                n_m1 += 1
    # every riser's strip must sit on the right side of the line
    for r, i, _ in w.risers:
        if r == "n" and fr.n_top[i] > y - h - EPS:
            return None
        if r == "p" and fr.p_bot[i] < y + h + EPS:
            return None
    # inside the cell (half a spacing off each edge)
    if line.x0 < LI_SP / 2 - EPS or line.x1 > fr.width - LI_SP / 2 + EPS:
        return None
    # clear of other nets' strip li1
    for other, rr in fr.fixed_li:
        if other != net and not _apart(li, [rr], LI_SP):
            return None
    w.li = li
    if col is not None:
        px = pin_x(col)
        w.pinbox = R(px - h, y - h, px + h, y + h)
        # the router's mcon landing on the pin keeps met1.space from the met1 rails
        rail = T("rail_width") / 2
        if y - M1_EY < rail + M1_SP - EPS or y + M1_EY > H - rail - M1_SP + EPS:
            return None
    w.reach = _reach(w)
    # cost: jumpers first, then wire length, then a pin far from the net's own wiring
    span = line.x1 - line.x0
    w.cost = 100 * n_m1 + span
    if col is not None:
        w.cost += 0.5 * min(abs(pin_x(col) - x) for x in base_xs)
    return w


def _compatible(a: Wiring, b: Wiring) -> bool:
    key = (id(a), id(b)) if id(a) < id(b) else (id(b), id(a))
    hit = _SEEN.get(key)
    if hit is None:
        hit = _SEEN[key] = _compatible1(a, b)
    return hit


_SEEN: dict = {}


def _reach(w: Wiring) -> R:
    """Bounding box of everything of `w` that a rule spacing measures from."""
    rs = w.li + w.poly + w.m1 + ([w.pinbox] if w.pinbox else [])
    m = max(LI_SP, PO_SP, M1_SP + M1_EY)
    return R(min(r.x0 for r in rs) - m, min(r.y0 for r in rs) - m,
             max(r.x1 for r in rs) + m, max(r.y1 for r in rs) + m)


def _compatible1(a: Wiring, b: Wiring) -> bool:
    if a.reach.dist(b.reach) > 0:
        return True
    if not _apart(a.li, b.li, LI_SP):
        return False
    if not _apart(a.poly, b.poly, PO_SP):
        return False
    if not _apart(a.m1, b.m1, M1_SP):
        return False
    # mcon at the line of a jumper vs the other's mcons: covered by met1 spacing
    for p, q in ((a, b), (b, a)):
        if p.pinbox is None:
            continue
        # the router lands on a pin with an mcon and its met1 (M1_HX x M1_EY around the
        # pin centre): it must keep met1.space from another net's jumper
        cx, cy = (p.pinbox.x0 + p.pinbox.x1) / 2, (p.pinbox.y0 + p.pinbox.y1) / 2
        land = R(cx - M1_HX, cy - M1_EY, cx + M1_HX, cy + M1_EY)
        if not _apart([land], q.m1, M1_SP):
            return False
        if q.pinbox is not None and q.pinbox is not p.pinbox:
            qx = (q.pinbox.x0 + q.pinbox.x1) / 2
            qy = (q.pinbox.y0 + q.pinbox.y1) / 2
            qland = R(qx - M1_HX, qy - M1_EY, qx + M1_HX, qy + M1_EY)
            # two landings side by side must keep met1.space (in one orientation or
            # the other: the router may turn the via's long enclosure)
            land2 = R(cx - M1_EY, cy - M1_HX, cx + M1_EY, cy + M1_HX)
            qland2 = R(qx - M1_EY, qy - M1_HX, qx + M1_EY, qy + M1_HX)
            if not (_apart([land], [qland], M1_SP) or _apart([land2], [qland2], M1_SP)):
                return False
    return True


_PLANS: dict[str, list] = {}


def plan(needs: dict, fr: Frame, rows: list[int], limit: int = 20000) -> list[Wiring]:
    """search() of these inputs, made once per run (kitedge.share.once, keyed by the inputs
    and every generator source): the search is deterministic and takes tens of CPU-seconds
    for the largest cells (DCGEN), which every build, extraction and damaged copy of them
    would otherwise repeat."""
    key = share.digest("cmos.plan", share.generator_digest(), repr(needs), repr(fr), repr(rows),
                       str(limit))
    if key not in _PLANS:
        _PLANS[key], _ = share.once(key, lambda: search(needs, fr, rows, limit), pickled=True)
    return _PLANS[key]


def search(needs: dict, fr: Frame, rows: list[int], limit: int = 20000) -> list[Wiring]:
    """The cheapest compatible wiring of every net: depth-first, the net with fewest
    options left next, each choice filtering the other nets' options (a net left
    without any ends the branch), bounded by the best cost found; or PlanError."""
    opts = {}
    for n in sorted(needs):
        opts[n] = _options(n, needs[n], fr, rows)
        if not opts[n]:
            raise PlanError(f"net {n}: no wiring clear of the drawn strips")
    best: list = [None, math.inf]
    count = 0

    def dfs(chosen, cost, left):
        nonlocal count
        if not left:
            if cost < best[1]:
                best[0], best[1] = list(chosen), cost
            return
        if cost + sum(o[0].cost for o in left.values()) >= best[1]:
            return
        net = min(left, key=lambda n: (len(left[n]), n))
        rest = {n: o for n, o in left.items() if n != net}
        for w in left[net]:
            count += 1
            if count > limit:
                return
            if cost + w.cost + sum(o[0].cost for o in rest.values()) >= best[1]:
                break
            nxt = {}
            for n, o in rest.items():
                nxt[n] = [x for x in o if _compatible(w, x)]
                if not nxt[n]:
                    break
            else:
                chosen.append(w)
                dfs(chosen, cost + w.cost, nxt)
                chosen.pop()

    _SEEN.clear()
    dfs([], 0.0, opts)
    _SEEN.clear()
    if best[0] is None:
        raise PlanError("no arrangement of the band wiring keeps the rule spacings "
                        f"(nets {' '.join(sorted(needs))}, rows {rows}"
                        + (f"; search stopped after {limit} choices)" if count > limit else ")"))
    return best[0]


# ------------------------------------------------------------------ the cell
def build(layout, name, order: str, rows: list[int] | None = None):
    """`rows`: the pin-grid rows the band wiring may use (default: all but the rails')."""
    cellname = name.split("_", 1)[1]
    ports, fets = _schematic(cellname)
    cols = order.split()
    groups, nets, devs = columns(cols, fets)
    gate_nets = set(cols)
    signal_ports = [p for p in ports if p not in RAILS and p not in BODY]
    stack = []
    for k in range(len(cols)):
        dn, dp = devs["n"][k], devs["p"][k]
        if dn.l != dp.l:
            raise PlanError(f"{cellname}: column {k} ({cols[k]}) has n L {dn.l} and p L {dp.l}")
        stack.append(Gate(dn.l, dn.w, dp.w))
    gs = [[stack[k] for k in g] for g in groups]
    length = stack_length(gs)
    n = sites_for(length)
    width = r6(n * SITE)
    cell = frame(layout, name, n)
    x0 = centre_x0(n, length)
    # how often each net appears on strips / gates: an inner node on one strip only
    count = {}
    for row in ("n", "p"):
        for net in nets[row]:
            count[net] = count.get(net, 0) + 1

    def kind(net):
        if net in RAILS:
            return "rail"
        if net in signal_ports or net in gate_nets or count[net] > 1:
            return "sig"
        return None

    nn = [kind(x) for x in nets["n"]]
    pn = [kind(x) for x in nets["p"]]
    for row, lst in (("n", nets["n"]), ("p", nets["p"])):
        for x in lst:
            if x in RAILS and RAILS[x] != row:
                raise PlanError(f"{cellname}: {x} on a {row}fet strip")
    pl = draw(cell, x0, gs, nn, pn)
    # the drawn diffusion as rectangles, each on its row (jogs included)
    diff = []
    dreg = db.Region(cell.shapes(layout.layer(*RULES.layer("diff")))).merged()
    for poly in dreg.decompose_trapezoids_to_region().each():
        b = poly.bbox().to_dtype(layout.dbu)
        diff.append(("n" if b.top < T("nwell_edge") else "p", R(b.left, b.bottom, b.right, b.top)))
    fixed = []
    for i, x in enumerate(pl.sx):
        if nn[i]:
            fixed.append((nets["n"][i], R(x - CS / 2, 0 if nn[i] == "rail" else YN0, x + CS / 2, pl.n_top[i])))
        if pn[i]:
            fixed.append((nets["p"][i], R(x - CS / 2, pl.p_bot[i], x + CS / 2, H if pn[i] == "rail" else YP1)))
    fr = Frame(width, n, pl.sx, pl.gates, pl.n_top, pl.p_bot, diff, fixed)
    needs = {}
    for net in sorted(set(nets["n"]) | set(nets["p"]) | gate_nets):
        if net in RAILS:
            continue
        strips = [(row, i) for row, lst, kinds in (("n", nets["n"], nn), ("p", nets["p"], pn))
                  for i, x in enumerate(lst) if x == net and kinds[i]]
        gts = [k for k, g in enumerate(cols) if g == net]
        if not strips and not gts:
            continue
        is_pin = net in signal_ports
        if not is_pin and len(strips) + len(gts) < 2:
            continue
        needs[net] = {"strips": strips, "gates": gts, "pin": is_pin}
    missing = [p for p in signal_ports if p not in needs]
    if missing:
        raise PlanError(f"{cellname}: port(s) {' '.join(missing)} on no device")
    if rows is None:
        rows = list(range(1, round(H / T("track_pitch")) - 1))
    wiring = plan(needs, fr, rows)
    for w in wiring:
        _draw(cell, w, fr)
    npc_close(cell)
    return cell


def _draw(cell, w: Wiring, fr: Frame):
    y = pin_y(w.row)
    for rr in w.li:
        li_box(cell, rr.x0, rr.y0, rr.x1, rr.y1)
    for k, cx, cy in w.pads:
        poly_contact(cell, cx, cy, *fr.gates[k], li="h")
    for r, i, kind in w.risers:
        if kind != "m1":
            continue
        x = fr.sx[i]
        if r == "n":
            ym = r6(fr.n_top[i] - RULES["li.enc_licon_end"] - CS / 2)
        else:
            ym = r6(fr.p_bot[i] + RULES["li.enc_licon_end"] + CS / 2)
        jumper(cell, x, y, ym)
        if w.pin_col is not None and abs(pin_x(w.pin_col) - x) < M1_HX - EPS:
            jumper_pin(cell, w.net, x, min(y, ym), max(y, ym))
    if w.pin_col is not None:
        pin(cell, w.net, w.pin_col, w.row)
