"""Primitive sweep: every FET/tap/guard-ring/via-stack variant DRC-clean in Magic drc(full)
and the kit KLayout deck, alone and in 3x3 arrays; FET extraction matches the request;
a damaged copy is caught by both decks.

Batching (time budget): each group builds one GDS whose `top` holds every test cell
placed apart. Magic checks each test cell by name in one session and extracts `top`
once; the KLayout deck runs once on `top` and markers are mapped back by location.
"""
from __future__ import annotations

import klayout.db as db
import pytest

from kitedge.checks.extracted import fet_summary, subckt_devices
from kitedge.checks.sweep import klayout_batch, magic_batch
from kitedge.primitives.fet import DEVICES, fet, fet_info
from kitedge.primitives.guard_ring import guard_ring
from kitedge.primitives.place import min_pitch
from kitedge.primitives.tap import min_tap_size, substrate_tap, well_tap
from kitedge.primitives.via_stack import STACK, via_stack
from kitedge.rules import RULES
from kitedge.tools import BUILD

NFET, PFET, HVT = DEVICES
W_MIN = {NFET: RULES["fet.w_min_stdcell"], PFET: RULES["fet.w_min"], HVT: RULES["fet.w_min"]}
WS = [0.42, 0.65, 1.0, 2.0]
LS = [0.15, 0.18, 0.5]
NFS = [1, 2, 3, 4]
GCS = ["top", "bottom", "alternate", "none"]
GAP = 3.0   # um between test cells: above every spacing rule in the table (met5 1.6)
OUT = BUILD / "primitives"


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = RULES.dbu_um
    return ly


def with_tap(ly: db.Layout, name: str, dev: str, insts: list[tuple[db.Cell, float, float]]) -> db.Cell:
    """A test cell: the given instances plus the tap Magic's full style needs (LU.2 / nwell.4).

    pfets: one nwell over everything (the array shares a well, as in a cell row) and a
    well tap; nfets: a substrate tap. The tap sits difftap.space left of the diffs.
    """
    c = ly.create_cell(name)
    for sub, x, y in insts:
        c.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(x, y)))
    diff = db.Region(c.begin_shapes_rec(ly.layer(*RULES.layer("diff")))).bbox().to_dtype(ly.dbu)
    tw, th = min_tap_size()
    pwell = dev == NFET
    tap = (substrate_tap if pwell else well_tap)(ly, tw, RULES.snap_up(max(th, min(diff.height(), 2.0))))
    c.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(diff.left - RULES["difftap.space"] - tw, diff.bottom)))
    if not pwell:
        bb = c.dbbox_per_layer(ly.layer(*RULES.layer("nwell")))
        c.shapes(ly.layer(*RULES.layer("nwell"))).insert(bb)
    return c


def array(ly: db.Layout, name: str, sub: db.Cell, px: float, py: float, n: int = 3) -> db.Cell:
    c = ly.create_cell(name)
    c.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(), db.DVector(px, 0), db.DVector(0, py), n, n))
    return c


def place_all(ly: db.Layout, cells: list[db.Cell]) -> tuple[db.Cell, dict[str, db.DBox]]:
    """Shelf-pack the test cells into `top`, GAP apart; return their placed boxes."""
    top = ly.create_cell("top")
    places, x, y, row_h = {}, 0.0, 0.0, 0.0
    for c in cells:
        bb = c.dbbox()
        if x > 60.0:
            x, y, row_h = 0.0, y + row_h + GAP, 0.0
        t = db.DTrans(round(x - bb.left, 3), round(y - bb.bottom, 3))
        top.insert(db.DCellInstArray(c.cell_index(), t))
        places[c.name] = bb.transformed(t).enlarged(GAP / 2, GAP / 2)
        x += bb.width() + GAP
        row_h = max(row_h, bb.height())
    return top, places


def run(ly: db.Layout, group: str, cells: list[db.Cell], extract: bool = False):
    top, places = place_all(ly, cells)
    work = OUT / group
    work.mkdir(parents=True, exist_ok=True)
    gds = work / f"{group}.gds"
    ly.write(str(gds))
    mag = magic_batch(gds, [c.name for c in cells], work, extract=["top"] if extract else [])
    kl = klayout_batch(gds, "top", places, work / f"{group}.lyrdb")
    return mag, kl, work


def assert_clean(mag, kl):
    bad = {c: e for c, e in mag.items() if e}
    assert not bad, f"Magic drc(full) errors: {bad}"
    bad = {c: e for c, e in kl.items() if e}
    assert not bad, f"KLayout deck errors: {bad}"


def fet_cases(dev):
    ws = sorted({W_MIN[dev], *WS})
    k = 0
    for w in ws:
        for l in LS:
            for nf in NFS:
                yield w, l, nf, GCS[k % len(GCS)]
                k += 1


def expected_model(dev, w):
    # Inside areaid.standardc Magic extracts an nfet narrower than fet.w_min as the kit's
    # special_nfet (the hd netlists do the same); wider ones keep their own name.
    if dev == NFET and w < RULES["fet.w_min"]:
        return "sky130_fd_pr__special_nfet_01v8"
    return dev


@pytest.mark.parametrize("dev", [NFET, PFET, HVT])
def test_fet_sweep(dev):
    ly = new_layout()
    cells, fets = [], {}
    for i, (w, l, nf, gc) in enumerate(fet_cases(dev)):
        f = fet(ly, dev, w, l, nf, gc)
        fets[f.name] = (w, l, nf)
        cells.append(with_tap(ly, f"t{i}", dev, [(f, 0, 0)]))
        if w in (W_MIN[dev], 1.0) or nf == 1:  # arrays: every L x nf at two widths, and all nf=1
            px, py = min_pitch(f, "x"), min_pitch(f, "y")
            a = array(ly, f"arr{i}", f, px, py)
            cells.append(with_tap(ly, f"a{i}", dev, [(a, 0, 0)]))
    mag, kl, work = run(ly, dev.split("__")[1], cells, extract=True)
    assert_clean(mag, kl)
    subs = subckt_devices(work / "top.spice")
    for name, (w, l, nf) in fets.items():
        got = fet_summary(subs.get(name, []))
        # each finger is one extracted device of the requested W and L (m summed)
        assert got == {(expected_model(dev, w), w, l): nf}, f"{name}: extracted {got}"


def test_taps_rings_vias():
    ly = new_layout()
    tw, th = min_tap_size()
    cells = []
    for i, (w, h) in enumerate([(tw, th), (tw, 1.0), (0.5, 0.5), (1.3, th), (2.0, 2.0)]):
        for kind, fn in (("p", substrate_tap), ("n", well_tap)):
            t = fn(ly, RULES.snap_up(w), RULES.snap_up(h))
            c = ly.create_cell(f"tap{kind}{i}")
            c.insert(db.DCellInstArray(t.cell_index(), db.DTrans()))
            cells.append(c)
            # designed to abut: 3x3 edge to edge
            cells.append(array(ly, f"tapabut{kind}{i}", t, t.dbbox_per_layer(ly.layer(*RULES.layer("tap"))).width(),
                               t.dbbox_per_layer(ly.layer(*RULES.layer("tap"))).height()))
    hole = RULES["psdm.space"] + 2 * RULES["psdm.enc_tap"]
    for i, (w, h) in enumerate([(hole, hole), (2.0, 1.0), (5.0, 3.0)]):
        for kind in "pn":
            g = guard_ring(ly, db.DBox(0, 0, RULES.snap_up(w), RULES.snap_up(h)), kind)
            c = ly.create_cell(f"ring{kind}{i}")
            c.insert(db.DCellInstArray(g.cell_index(), db.DTrans()))
            cells.append(c)
            cells.append(array(ly, f"ringarr{kind}{i}", g, min_pitch(g, "x"), min_pitch(g, "y")))
    for a in range(len(STACK)):
        for b in range(a + 1, len(STACK)):
            for j, size in enumerate((min_via_side(STACK[a], STACK[b]), 2.0)):
                v = via_stack(ly, STACK[a], STACK[b], size, size)
                c = ly.create_cell(f"via_{STACK[a]}_{STACK[b]}_{j}")
                c.insert(db.DCellInstArray(v.cell_index(), db.DTrans()))
                cells.append(c)
                cells.append(array(ly, f"viaarr_{STACK[a]}_{STACK[b]}_{j}", v, min_pitch(v, "x"), min_pitch(v, "y")))
    mag, kl, _ = run(ly, "taps_rings_vias", cells)
    assert_clean(mag, kl)


def min_via_side(bottom, top) -> float:
    """Smallest square via stack the generator accepts (found by asking it)."""
    ly = new_layout()
    s = RULES.grid
    while True:
        try:
            via_stack(ly, bottom, top, round(s, 6), round(s, 6))
            return round(s, 6)
        except ValueError:
            s += RULES.grid


def test_damaged_copies_caught():
    """Damage seen by both decks: two nfets whose diffs are diff.space - 1 grid apart, and two
    fets whose poly is poly.space - 1 grid apart. (At the legal array pitch nsdm.2 binds,
    which only the KLayout deck checks: Magic derives implants from its diff types, so an
    nsdm gap off the diff is invisible to it; the close_px case shows the deck alone.)"""
    ly = new_layout()
    f = fet(ly, NFET, 0.42, 0.15, 2, "top")
    px, py = min_pitch(f, "x"), min_pitch(f, "y")
    cells = [with_tap(ly, "ok", NFET, [(f, 0, 0), (f, px, 0)]),
             with_tap(ly, "close_px", NFET, [(f, 0, 0), (f, round(px - RULES.grid, 6), 0)])]
    dw = f.dbbox_per_layer(ly.layer(*RULES.layer("diff"))).width()
    cells.append(with_tap(ly, "close_x", NFET, [(f, 0, 0), (f, round(dw + RULES["diff.space"] - RULES.grid, 6), 0)]))
    # poly spacing cut: two minimum fets whose facing poly is poly.space - 1 grid apart
    g = fet(ly, NFET, 0.42, 0.15, 1, "none")
    poly = g.dbbox_per_layer(ly.layer(*RULES.layer("poly")))
    d = round(poly.height() + RULES["poly.space"] - RULES.grid, 6)
    cells.append(with_tap(ly, "poly_cut", NFET, [(g, 0, 0), (g, 0, d)]))
    mag, kl, _ = run(ly, "damaged", cells)
    assert not mag["ok"] and not kl["ok"], (mag["ok"], kl["ok"])  # the legal pitch is clean
    for name in ("close_x", "poly_cut"):
        assert mag[name], f"Magic missed the damage in {name}"
        assert kl[name], f"KLayout deck missed the damage in {name}"
    assert kl["close_px"].get("nsdm.1"), kl["close_px"]


def test_bad_requests_raise():
    ly = new_layout()
    for args, word in [((NFET, 0.355, 0.15, 1), "fet.w_min_stdcell"), ((PFET, 0.36, 0.15, 1), "fet.w_min"),
                       ((NFET, 0.42, 0.145, 1), "poly.width"), ((NFET, 0.42, 0.15, 0), "finger"),
                       (("sky130_fd_pr__nfet_05v0", 0.42, 0.15, 1), "unknown device")]:
        with pytest.raises(ValueError, match=word):
            fet(ly, *args)
    with pytest.raises(ValueError, match="bottom below top"):
        via_stack(ly, "met1", "met1", 1, 1)
    with pytest.raises(ValueError, match="bottom below top"):
        via_stack(ly, "met3", "met1", 1, 1)
    with pytest.raises(ValueError, match="via3"):
        via_stack(ly, "met3", "met4", 0.3, 0.8)
    with pytest.raises(ValueError, match="licon"):
        substrate_tap(ly, 0.2, 0.2)
    with pytest.raises(ValueError, match="psdm.space"):
        guard_ring(ly, db.DBox(0, 0, 0.3, 0.3), "p")


def test_fet_info():
    ly = new_layout()
    f = fet(ly, PFET, 1.0, 0.15, 3, "alternate")
    info = fet_info(f)
    assert len(info.sd) == 4 and len(info.gates) == 3 and info.gate_of == [0, 1, 2]
    assert info.diff[:2] == [0.0, 0.0]
    li = db.Region(f.begin_shapes_rec(ly.layer(*RULES.layer("li1"))))
    for b in info.sd + info.gates:
        assert li.interacting(db.Region(db.DBox(*b).to_itype(ly.dbu))).count() == 1
