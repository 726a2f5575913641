"""No kit cell copied, renamed or traced: XOR of our cells against sky130_fd_sc_hd.

For each of our cells, every kit cell of the same cell width is compared on three
layers as drawn (hierarchy flattened, shapes merged):

    diffusion  diff 65/20 + tap 65/44 (one merged layer)
    poly       66/20
    met1       68/20

Width = the cell's boundary width, snapped to the 5 nm manufacturing grid. The
boundary is prBoundary 235/4; the kit GDS in $PDK_ROOT draws it on 236/0 and some
kit cells (tap, fill) carry none, so 236/0 and then areaid.standardc 81/4 are the
fall-backs. A kit cell with none of them (probec_p_8) can't be matched by width
and is never compared.

Our cells are 4.08 um tall and hd cells 2.72 um, so each pair is tried in 8 poses:
our cell as drawn, mirrored in y, in x, and in both (about its own centre), each
with its bottom on the kit cell's bottom and with its top on the kit cell's top.

Score of a pose = the largest, over the three layers, of
    area(ours XOR kit) / area(ours OR kit)
(a layer empty in both counts as 0). A cell's result is its smallest score over
all kit cells and poses, with the kit cell name.

Threshold: a cell is EQUAL to a kit cell when that score is below 0.01, i.e. every
layer agrees to within 1 % of the union area. Why 1 %, measured on the kit itself
(`python -m kitedge.checks.kit_xor --calibrate`): a copy scores exactly 0 (the 12
pairs of kit cells that are the same layout under two names, e.g. nor2b_1 and
lpflow_isobufsrc_1, score 0.0000); the closest pair of genuinely different kit
designs, sdfrtn_1 vs sdfrtp_1 (one clock inverter apart), scores 0.0143, then
dfrtn_1/dfrtp_1 0.0186. So 1 % sits below the smallest real design difference the
kit shows: it never calls two different designs equal, and catches a copy, a
rename, and a trace that reproduces the shapes within a few grid steps at a few
edges.

Limits, stated: the check compares shapes in place (no translation search), so a
trace moved as a whole by one 5 nm grid step scores about 0.06 and is NOT flagged;
and met1 rails (ours at 0/4.08 um, the kit's at 0/2.72 um) keep met1 near 2/3 for
any 4.08 um cell, so a kit cell copied and re-stretched to our height with its rails
moved would show 0 on diff/poly but not be flagged -- the table prints the
per-layer fractions of the best match so that case is visible.

    python -m kitedge.checks.kit_xor [CELL ...] [-j N]    table for our cells
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from functools import lru_cache

import klayout.db as db

from ..tools import cli, pdk_file

KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
LAYERS = {"diff": ((65, 20), (65, 44)), "poly": ((66, 20),), "met1": ((68, 20),)}
BOUNDARY = ((235, 4), (236, 0), (81, 4))   # first one present wins
GRID = 0.005                               # manufacturing grid, um
THRESHOLD = 0.01                           # max per-layer XOR/union for "equal"


def _boundary(cell: db.Cell) -> db.Box | None:
    ly = cell.layout()
    for ld in BOUNDARY:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox()
    return None


def _width_key(cell: db.Cell, box: db.Box) -> int:
    """Boundary width in grid steps."""
    return round(box.width() * cell.layout().dbu / GRID)


def _regions(cell: db.Cell, origin: db.Vector) -> dict[str, db.Region]:
    """Merged layer regions of `cell`, in nm, shifted so that `origin` is (0, 0)."""
    ly = cell.layout()
    scale = ly.dbu / 0.001
    out = {}
    for name, lds in LAYERS.items():
        r = db.Region()
        for ld in lds:
            li = ly.find_layer(*ld)
            if li is not None:
                r += db.Region(cell.begin_shapes_rec(li))
        if scale != 1:
            r = r.transformed(db.ICplxTrans(scale))
        out[name] = r.moved(-origin * scale).merged()
    return out


class Kit:
    """The kit GDS, read once; per-width index; layer regions built lazily."""

    def __init__(self, path=None):
        self.path = str(path or pdk_file(KIT_GDS))
        self.layout = db.Layout()
        self.layout.read(self.path)
        self.by_width: dict[int, list[str]] = {}
        self.no_boundary: list[str] = []
        self._box: dict[str, db.Box] = {}
        self._reg: dict[str, dict[str, db.Region]] = {}
        for c in self.layout.each_cell():
            if not c.is_top():
                continue
            b = _boundary(c)
            if b is None:
                self.no_boundary.append(c.name)
                continue
            self._box[c.name] = b
            self.by_width.setdefault(_width_key(c, b), []).append(c.name)

    def same_width(self, key: int) -> list[str]:
        return self.by_width.get(key, [])

    def height(self, name: str) -> int:
        return round(self._box[name].height() * self.layout.dbu / 0.001)

    def regions(self, name: str) -> dict[str, db.Region]:
        if name not in self._reg:
            c = self.layout.cell(name)
            self._reg[name] = _regions(c, self._box[name].p1 - db.Point(0, 0))
        return self._reg[name]


_KIT: Kit | None = None


def kit() -> Kit:
    """The process-wide kit (read on first use)."""
    global _KIT
    if _KIT is None:
        _KIT = Kit()
    return _KIT


def _poses(ours: dict[str, db.Region], w: int, h: int) -> list[tuple[str, dict[str, db.Region]]]:
    """Our regions (origin bottom-left, w x h nm) mirrored about the cell centre."""
    mirrors = {
        "r0": db.Trans(0, False, 0, 0),
        "my": db.Trans(db.Trans.M0, 0, h),      # mirror in y (flip upside down)
        "mx": db.Trans(db.Trans.M90, w, 0),     # mirror in x (flip left-right)
        "r180": db.Trans(db.Trans.R180, w, h),
    }
    return [(k, {n: r.transformed(t) for n, r in ours.items()}) for k, t in mirrors.items()]


def _layer_scores(a: dict[str, db.Region], b: dict[str, db.Region]) -> dict[str, float]:
    out = {}
    for n in LAYERS:
        union = (a[n] + b[n]).merged().area()
        out[n] = (a[n] ^ b[n]).area() / union if union else 0.0
    return out


def _score(a: dict[str, db.Region], b: dict[str, db.Region]) -> float:
    return max(_layer_scores(a, b).values())


def check(cell: db.Cell, the_kit: Kit | None = None) -> tuple[int, str | None, float]:
    """(number of kit cells compared, best-matching kit cell, its XOR fraction).

    The fraction is 1.0 and the name None when no kit cell has the same width.
    """
    n, name, frac, _ = check_detail(cell, the_kit)
    return n, name, frac


def check_detail(cell: db.Cell, the_kit: Kit | None = None):
    """check() plus the best match's per-layer fractions and pose."""
    k = the_kit or kit()
    box = _boundary(cell)
    if box is None:
        raise ValueError(f"{cell.name}: no prBoundary (235/4), 236/0 or areaid.standardc (81/4)")
    names = k.same_width(_width_key(cell, box))
    scale = cell.layout().dbu / 0.001
    w, h = round(box.width() * scale), round(box.height() * scale)
    poses = _poses(_regions(cell, box.p1 - db.Point(0, 0)), w, h)
    best, best_name, info, key = 1.0, None, {}, None
    for name in names:
        kr = k.regions(name)
        dy = k.height(name) - h          # move our top onto the kit's top
        for pose, ours in poses:
            for shift in (0, dy) if dy else (0,):
                o = ours if not shift else {n: r.moved(0, shift) for n, r in ours.items()}
                layers = _layer_scores(o, kr)
                s = max(layers.values())
                kk = (s, sum(layers.values()))    # ties on the worst layer: closest overall
                if key is None or kk < key:
                    best, best_name, key = s, name, kk
                    info = dict(layers, pose=pose + ("/top" if shift else "/bottom"))
    return len(names), best_name, best, info


def is_equal(fraction: float) -> bool:
    return fraction < THRESHOLD


def _row(name: str) -> tuple:
    from ..cells import build
    ly = db.Layout()
    ly.dbu = 0.001
    t0 = time.perf_counter()
    c = build(name, ly)
    t1 = time.perf_counter()
    n, match, frac, info = check_detail(c)
    return name, n, match, frac, info, time.perf_counter() - t1


def calibrate() -> None:
    """Both ends of the threshold, measured on the kit itself."""
    k = kit()
    grid = round(GRID / 0.001)
    shifts, distinct = [], []
    for names in k.by_width.values():
        for name in names:
            r = k.regions(name)
            # a "trace" with every shape one grid step off in x and y
            traced = {n: x.moved(grid, grid) for n, x in r.items()}
            shifts.append((_score(traced, r), name))
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                distinct.append((_score(k.regions(a), k.regions(b)), a, b))
    shifts.sort(reverse=True)
    distinct.sort()
    print(f"traced copy, every edge 5 nm off: worst {shifts[0][0]:.4f} ({shifts[0][1]}), "
          f"median {shifts[len(shifts) // 2][0]:.4f}")
    print("closest distinct kit cells of equal width (score, a, b):")
    for s, a, b in distinct[:12]:
        print(f"  {s:.4f}  {a}  {b}")


def main(argv=None) -> int:
    from ..cells import CELLS
    ap = argparse.ArgumentParser(prog="python -m kitedge.checks.kit_xor", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="cells to check (default: all of CELLS)")
    ap.add_argument("-j", "--jobs", type=int, default=1, help="worker processes (each reads the kit once)")
    ap.add_argument("--calibrate", action="store_true", help="measure the threshold's two ends on the kit")
    a = ap.parse_args(argv)
    if a.calibrate:
        calibrate()
        return 0
    names = a.cells or list(CELLS)
    t0 = time.perf_counter()
    if a.jobs > 1:
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(a.jobs) as ex:
            rows = list(ex.map(_row, names))
    else:
        kit()
        rows = [_row(n) for n in names]
    wall = time.perf_counter() - t0
    print(f"{'cell':<12} {'compared':>8}  {'closest kit cell':<40} {'xor/union':>9}  "
          f"{'diff':>6} {'poly':>6} {'met1':>6}  {'pose':<10} {'check s':>7}  verdict")
    bad = 0
    for name, n, match, frac, info, dt in rows:
        eq = is_equal(frac)
        bad += eq
        lay = " ".join(f"{info[x]:>6.3f}" if x in info else f"{'-':>6}" for x in LAYERS)
        print(f"{name:<12} {n:>8}  {match or '-':<40} {frac:>9.4f}  {lay}  {info.get('pose', '-'):<10} "
              f"{dt:>7.3f}  {'EQUAL TO KIT' if eq else 'ok'}")
    print(f"threshold: equal if every layer's XOR < {THRESHOLD:.0%} of its union; "
          f"{len(rows)} cells, {wall:.2f} s wall with {a.jobs} job(s) (kit read included)")
    if _KIT is not None and _KIT.no_boundary:
        print(f"kit cells without a boundary, never compared: {', '.join(_KIT.no_boundary)}")
    return 1 if bad else 0


if __name__ == "__main__":
    cli(main)
