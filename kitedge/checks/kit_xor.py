"""No kit cell copied, renamed or traced: our cells against sky130_fd_sc_hd, on what a copy keeps.

A copy pasted into our 4.08 um frame keeps the kit cell's devices and local wiring and
loses (or keeps, unchanged) its rails. So, per cell, the compared layers are

    diff    diff 65/20 + tap 65/44 (one merged layer)
    poly    66/20
    licon   66/44
    li1     67/20, inner only
    met1    68/20, inner only

"inner": the rails are set aside, i.e. everything within RAIL_BAND (half the 0.48 um met1
rail both libraries draw) of the cell's bottom and top edges is removed from li1 and met1,
in each cell's own frame, so our 4.08 um rails and the kit's 2.72 um ones never count.

Each of our cells is compared with every kit cell of the same or similar width (within
WIDTH_SITES sites of 0.46 um; the width is the boundary: prBoundary 235/4, the kit's 236/0,
else areaid.standardc 81/4), read from $PDK_ROOT at run time. Our cell is tried in four
poses (as drawn, mirrored in x, mirrored in y, rotated 180), and at the translations that
the licon centres vote for (every pair of our licon and kit licon proposes the shift that
puts one on the other; the SHIFTS most voted shifts are tried). A copy placed anywhere in
our frame, at any height, mirrored or not, has all its licons on the kit's at one shift.

Score of a pose and shift = the smallest, over the layers the kit cell has, of
    area(ours AND kit) / area(kit)
i.e. how much of what the kit cell draws on that layer our cell reproduces at that place.
A cell's result is its highest score over kit cells, poses and shifts, with the kit cell.

Threshold 0.90, from both ends measured by `python -m kitedge.checks.kit_xor --calibrate`:
- what a copy keeps: every kit cell pasted into our frame scores exactly 1.0000 on every
  layer, at whatever height and in whatever mirror it is pasted (inv_1 at 0 and 0.735 um,
  nand2_1 mirrored at 0.4 um, dfxtp_1 at 0.735 um and mirrored at 1.0 um: all 1.0000,
  all licons on the kit's: 11/11, 15/15, 50/50);
- what independent designs share: our closest cell is INV_X1 against inv_1, 0.532 (diff
  0.597, poly 0.780, licon 0.532 with 3 of the 11 licon centres coinciding, li1 0.548:
  two single-finger inverters with the kit's own device widths); then NAND2 0.531,
  BUF_X2 0.529, INV_X2 0.529, INV_X4 0.511, NOR2 0.427, every sequential cell below 0.32.
  FILL1/2/4 have nothing a copy keeps (none of the compared layers: the frame only): they
  compare with nothing (score 0). A cell with no kit cell within two sites of its width
  (RZ2DFF, 42 sites; the kit's widest is 36) is compared with every kit cell no wider than
  it that holds the compared layers (a copy would sit inside it; licon votes find it at
  any place): RZ2DFF's closest is tapvpwrvgnd_1 at 0.54.
0.90 keeps a trace that redraws edges a few grid steps off (it still reproduces 90 % of
every layer) a copy, and sits 0.37 above the most any of our designs shares with the kit.

Limit, stated: a copy that redraws the devices at other positions (every licon moved) is
a redesign, not a copy, and is not flagged.

A comparison that cannot be made raises KitXorError (a ToolError), never a score of 0:
our GDS or the kit's missing or not readable, the cell not in it or without a boundary, a
cell other than a filler with none of the compared layers (an empty or unread cell would
otherwise be "not a copy"), a cell with layers but no licon (no shift to try), a kit GDS
without the compared layers or without a cell that has a boundary.

    python -m kitedge.checks.kit_xor [CELL ...] [-j N]    table for our cells
    python -m kitedge.checks.kit_xor --gds FILE [CELL ...] the same for the cells as written
                                                            in FILE (kitedge_<CELL> each)
    python -m kitedge.checks.kit_xor --calibrate           both ends of the threshold
"""
from __future__ import annotations

import argparse
import sys
import time
from collections import Counter

import klayout.db as db

from ..tools import ToolError, cli, pdk_file
from .klayout_deck import cell_with_shapes, read_gds

KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
LAYERS = {"diff": ((65, 20), (65, 44)), "poly": ((66, 20),), "licon": ((66, 44),),
          "li1": ((67, 20),), "met1": ((68, 20),)}
RAILED = ("li1", "met1")                    # rails set aside on these
RAIL_BAND = 240                             # nm each side of the bottom/top edge (0.48 um rail / 2)
BOUNDARY = ((235, 4), (236, 0), (81, 4))    # first one present wins
SITE = 460                                  # nm, both libraries
WIDTH_SITES = 2                             # "similar width": within this many sites
SHIFTS = 4                                  # most-voted translations tried per pose
THRESHOLD = 0.90                            # a kit cell reproduced this much on every layer: a copy


class KitXorError(ToolError):
    """The comparison with the kit cannot be made (an input missing, unreadable or empty)."""


def frame_only() -> set[str]:
    """Our cells drawn as the frame alone (the fillers): the only ones that may hold none of
    the compared layers."""
    from ..cells import CELLS, PREFIX
    return {PREFIX + n for n, (mod, _) in CELLS.items() if mod == "fill"}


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


class Kept:
    """What a copy of a cell keeps, in nm, origin at its boundary's bottom-left."""

    def __init__(self, cell: db.Cell):
        box = _boundary(cell)
        if box is None:
            raise KitXorError(f"{cell.name}: no prBoundary (235/4), 236/0 or areaid.standardc (81/4)")
        ly = cell.layout()
        scale = ly.dbu / 0.001
        self.name = cell.name
        self.w, self.h = round(box.width() * scale), round(box.height() * scale)
        band = db.Region()
        for y in (0, self.h):
            band.insert(db.Box(-10 * SITE, y - RAIL_BAND, self.w + 10 * SITE, y + RAIL_BAND))
        self.layers: dict[str, db.Region] = {}
        for name, lds in LAYERS.items():
            r = db.Region()
            for ld in lds:
                li = ly.find_layer(*ld)
                if li is not None:
                    r += db.Region(cell.begin_shapes_rec(li))
            if scale != 1:
                r = r.transformed(db.ICplxTrans(scale))
            r = r.moved(-box.left * scale, -box.bottom * scale).merged()
            self.layers[name] = (r - band) if name in RAILED else r
        self.area = {n: r.area() for n, r in self.layers.items()}

    @property
    def sites(self) -> int:
        return round(self.w / SITE)

    def licons(self, layers=None) -> list[tuple[int, int]]:
        r = (layers or self.layers)["licon"]
        return [(b.center().x, b.center().y) for b in (p.bbox() for p in r.each())]

    def poses(self) -> list[tuple[str, dict[str, db.Region]]]:
        w, h = self.w, self.h
        ts = {"r0": db.Trans(0, False, 0, 0), "mx": db.Trans(db.Trans.M90, w, 0),
              "my": db.Trans(db.Trans.M0, 0, h), "r180": db.Trans(db.Trans.R180, w, h)}
        return [(k, {n: r.transformed(t) for n, r in self.layers.items()}) for k, t in ts.items()]


def score(ours: dict[str, db.Region], kit: Kept, dx: int = 0, dy: int = 0) -> tuple[float, dict[str, float]]:
    """(smallest share, per-layer shares) of each kit layer reproduced by `ours` shifted by (dx, dy)."""
    per = {}
    for n, kr in kit.layers.items():
        if not kit.area[n]:
            continue
        per[n] = (ours[n].moved(dx, dy) & kr).area() / kit.area[n]
    if not per:
        raise KitXorError(f"kit cell {kit.name} holds none of the compared layers ({', '.join(LAYERS)})")
    return min(per.values()), per


def best_match(ours: Kept, kit: Kept) -> tuple[float, dict]:
    """Highest score of `ours` against one kit cell over poses and licon-voted shifts."""
    best, info = 0.0, {}
    kl = kit.licons()
    for pose, layers in ours.poses():
        ol = ours.licons(layers)
        votes = Counter((kx - ox, ky - oy) for kx, ky in kl for ox, oy in ol)
        for (dx, dy), n in sorted(votes.items(), key=lambda kv: (-kv[1], kv[0]))[:SHIFTS]:
            s, per = score(layers, kit, dx, dy)
            if s > best:
                best, info = s, dict(per, pose=pose, shift=(dx, dy), licons=f"{n}/{len(kl)}")
    return best, info


class Kit:
    """The kit GDS, read once; each top cell's kept layers built lazily."""

    def __init__(self, path=None):
        self.path = str(path or pdk_file(KIT_GDS))
        self.layout = read_gds(self.path, "kit GDS")
        absent = [f"{n} ({' + '.join(f'{a}/{b}' for a, b in lds)})" for n, lds in LAYERS.items()
                  if all(self.layout.find_layer(a, b) is None for a, b in lds)]
        if absent:
            raise KitXorError(f"kit GDS {self.path} lacks compared layer(s): {', '.join(absent)}")
        self.by_sites: dict[int, list[str]] = {}
        self.no_boundary: list[str] = []
        self._kept: dict[str, Kept] = {}
        for c in self.layout.each_cell():
            if not c.is_top():
                continue
            b = _boundary(c)
            if b is None:
                self.no_boundary.append(c.name)
                continue
            self.by_sites.setdefault(round(b.width() * self.layout.dbu / 0.001 / SITE), []).append(c.name)
        if not self.by_sites:
            raise KitXorError(f"kit GDS {self.path}: no top cell with a boundary "
                              f"({', '.join(f'{a}/{b}' for a, b in BOUNDARY)}), nothing to compare with")

    def similar(self, sites: int) -> list[str]:
        return [n for s in range(sites - WIDTH_SITES, sites + WIDTH_SITES + 1) for n in self.by_sites.get(s, [])]

    def compared(self, sites: int) -> list[str]:
        """The kit cells a cell of `sites` is compared with: those of similar width, or, for
        a cell wider than every kit cell, every kit cell no wider than it that holds the
        compared layers and a licon (a copy would be placed inside it). Never none."""
        names = self.similar(sites)
        if not names:
            names = [n for s in sorted(self.by_sites) if s <= sites + WIDTH_SITES for n in self.by_sites[s]
                     if any(self.kept(n).area.values()) and self.kept(n).licons()]
        if not names:
            raise KitXorError(f"no kit cell to compare a cell of {sites} sites with")
        return names

    def kept(self, name: str) -> Kept:
        if name not in self._kept:
            self._kept[name] = Kept(self.layout.cell(name))
        return self._kept[name]


_KIT: Kit | None = None


def kit() -> Kit:
    """The process-wide kit (read on first use)."""
    global _KIT
    if _KIT is None:
        _KIT = Kit()
    return _KIT


def check_detail(cell: db.Cell, the_kit: Kit | None = None) -> tuple[int, str | None, float, dict]:
    """(kit cells compared, closest kit cell, its score, per-layer shares and pose)."""
    k = the_kit or kit()
    ours = Kept(cell)
    best, best_name, info = 0.0, None, {}
    if not any(ours.area.values()):
        if cell.name in frame_only():       # a filler: nothing a copy keeps, by design
            return len(k.similar(ours.sites)), None, 0.0, {}
        raise KitXorError(f"{cell.name} holds none of the compared layers (diff, poly, licon, li1 and "
                          "met1 inside the rails): nothing to compare with the kit; only the fillers "
                          "are drawn so")
    if not ours.licons():
        raise KitXorError(f"{cell.name} holds no licon (66/44): no shift to try against the kit "
                          f"(compared layers it holds: {', '.join(n for n, a in ours.area.items() if a)})")
    names = k.compared(ours.sites)
    for name in names:
        s, i = best_match(ours, k.kept(name))
        if s > best:
            best, best_name, info = s, name, i
    return len(names), best_name, best, info


def check(cell: db.Cell, the_kit: Kit | None = None) -> tuple[int, str | None, float]:
    n, name, s, _ = check_detail(cell, the_kit)
    return n, name, s


def check_gds(gds, top: str, the_kit: Kit | None = None) -> tuple[int, str | None, float, dict]:
    """check_detail of cell `top` as written in GDS file `gds`; a missing or unreadable
    file, or a top not in it or holding no shapes, raises ToolError."""
    ly = read_gds(gds, "GDS")
    return check_detail(cell_with_shapes(ly, top, gds), the_kit)


def is_copy(s: float) -> bool:
    return s >= THRESHOLD


def paste_kit(the_kit: Kit, src: str, layout: db.Layout, name: str, dy: float = 0.0,
              mirror: bool = False, flip: bool = False) -> db.Cell:
    """The damaged twin: every shape of kit cell `src` (flattened) placed in a new cell of
    ours (our frame, as wide as the kit cell in sites) with its bottom `dy` um above our
    bottom edge, mirrored left-right and/or flipped upside down if asked. Built in memory at
    run time; nothing of the kit is written."""
    from ..template import frame
    kc = the_kit.layout.cell(src)
    b = _boundary(kc)
    sites = round(b.width() * the_kit.layout.dbu / 0.46)
    cell = frame(layout, name, sites)
    tmp = layout.create_cell(f"{name}__kit")
    tmp.copy_tree(kc)     # maps the kit's layers into `layout`
    tmp.flatten(True)
    if abs(the_kit.layout.dbu - layout.dbu) > 1e-12:
        raise ValueError(f"kit dbu {the_kit.layout.dbu} differs from ours {layout.dbu}")
    up = round(dy / layout.dbu)
    t = db.Trans(0, False, -b.left, -b.bottom)                  # kit boundary to the origin
    if mirror:
        t = db.Trans(db.Trans.M90, b.width(), 0) * t
    if flip:
        t = db.Trans(db.Trans.M0, 0, b.height()) * t
    t = db.Trans(0, False, 0, up) * t
    for li in tmp.layout().layer_indexes():
        cell.shapes(li).insert(tmp.shapes(li), t)
    layout.delete_cell(tmp.cell_index())
    return cell


def _row(name: str, gds: str | None = None) -> tuple:
    from ..cells import PREFIX, build
    if gds:
        t0 = time.perf_counter()
        n, match, s, info = check_gds(gds, PREFIX + name)
    else:
        ly = db.Layout()
        ly.dbu = 0.001
        c = build(name, ly)
        t0 = time.perf_counter()
        n, match, s, info = check_detail(c)
    return name, n, match, s, info, time.perf_counter() - t0


# damaged twins (kit cell, height in our frame um, mirrored left-right, flipped upside down)
TWINS = [("sky130_fd_sc_hd__inv_1", 0.0, False, False), ("sky130_fd_sc_hd__inv_1", 0.735, False, False),
         ("sky130_fd_sc_hd__nand2_1", 0.4, True, False), ("sky130_fd_sc_hd__nand2_1", 1.36, False, True),
         ("sky130_fd_sc_hd__dfxtp_1", 0.735, False, False), ("sky130_fd_sc_hd__dfxtp_1", 1.0, True, True)]


def calibrate() -> None:
    """Both ends of the threshold: kit cells pasted into our frame, and our cells."""
    from ..cells import CELLS
    k = kit()
    ly = db.Layout()
    ly.dbu = 0.001
    print("kit cells pasted into our frame (damaged twins):")
    for i, (src, dy, mirror, flip) in enumerate(TWINS):
        c = paste_kit(k, src, ly, f"twin{i}", dy, mirror, flip)
        n, m, s, info = check_detail(c, k)
        print(f"  {src} dy={dy} mirrored={mirror} flipped={flip}: {s:.4f} against {m} ({n} compared) {info}")
    rows = [_row(n) for n in CELLS]
    rows.sort(key=lambda r: -r[3])
    print("our cells, closest kit cell (score, per layer):")
    for name, n, match, s, info, _ in rows:
        print(f"  {name:<8} {s:.4f} {match} {info}")


def main(argv=None) -> int:
    from ..cells import CELLS
    ap = argparse.ArgumentParser(prog="python -m kitedge.checks.kit_xor", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="cells to check (default: all of CELLS)")
    ap.add_argument("-j", "--jobs", type=int, default=1, help="worker processes (each reads the kit once)")
    ap.add_argument("--calibrate", action="store_true", help="measure the threshold's two ends")
    ap.add_argument("--gds", help="check the cells as written in this GDS file (kitedge_<CELL> each)")
    a = ap.parse_args(argv)
    if a.calibrate:
        calibrate()
        return 0
    names = a.cells or list(CELLS)
    t0 = time.perf_counter()
    if a.jobs > 1:
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(a.jobs) as ex:
            rows = list(ex.map(_row, names, [a.gds] * len(names)))
    else:
        kit()
        rows = [_row(n, a.gds) for n in names]
    wall = time.perf_counter() - t0
    print(f"{'cell':<10} {'compared':>8}  {'closest kit cell':<36} {'score':>6}  "
          + " ".join(f"{x:>6}" for x in LAYERS) + f"  {'pose':<5} {'check s':>7}  verdict")
    bad = 0
    for name, n, match, s, info, dt in rows:
        cp = is_copy(s)
        bad += cp
        lay = " ".join(f"{info[x]:>6.3f}" if x in info else f"{'-':>6}" for x in LAYERS)
        print(f"{name:<10} {n:>8}  {match or '-':<36} {s:>6.3f}  {lay}  {info.get('pose', '-'):<5} "
              f"{dt:>7.3f}  {'COPY OF KIT' if cp else 'ok'}")
    print(f"threshold: a copy if every kept layer of a kit cell is reproduced to {THRESHOLD:.0%}; "
          f"{len(rows)} cells, {wall:.2f} s wall with {a.jobs} job(s) (kit read included)")
    if _KIT is not None and _KIT.no_boundary:
        print(f"kit cells without a boundary, never compared: {', '.join(_KIT.no_boundary)}")
    return 1 if bad else 0


if __name__ == "__main__":
    cli(main)
