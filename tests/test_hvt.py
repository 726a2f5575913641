"""hvt pull-ups: kitedge.primitives.vt on DLYBUF, the cell that exists to be slow.

The hvt DLYBUF (the library's DLYBUF layout with vt.hvt_pullups, against the candidate
schematic tests/cases/schematics/DLYBUF_hvt.spice) extracts with only pfet_01v8_hvt and
passes LVS; it is clean abutted in a row and stacked on its mirror image (Magic drc(full),
sky130A_mr.drc, and sky130A.lydrc, the deck that holds hvtp.3); the damaged cases are
caught (hvtp removed: LVS fails; hvtp short of the gates: sky130A.lydrc flags hvtp; a gate
too near the hvtp edge: the generator refuses; a schematic mixing flavours: refused).
Open (shortfall row dlybuf-hvt-any-placement): clean in ANY placement among cells without
hvt. Where two hvt cells meet corner to corner across a shared rail, sky130A_mr.drc flags
hvtp.1 and hvtp.2, and no hvtp outline inside the cell avoids that on this template, so
the library's DLYBUF stays svt (README, reports/kit_compare.md).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from kitedge.cells import PREFIX, build
from kitedge.checks import klayout_deck, magic, signoff
from kitedge.checks.extracted import subckt_devices
from kitedge.checks.rows import _place, with_taps
from kitedge.primitives.vt import PFETS, hvt_pullups, pullup_device
from kitedge.rules import RULES
from kitedge.template import H, T, box, frame
from kitedge.tools import BUILD, REPO

HVT = PFETS[1]
WORK = BUILD / "hvt"
CASE = REPO / "tests" / "cases" / "schematics"
SCH = CASE / "DLYBUF_hvt.spice"
CELL = "DLYBUF"


def hvt_dlybuf(ly: db.Layout) -> db.Cell:
    c = build(CELL, ly)
    hvt_pullups(c)
    return c


def _gds(ly: db.Layout, top: db.Cell, tag: str) -> Path:
    wd = WORK / tag
    wd.mkdir(parents=True, exist_ok=True)
    p = wd / f"{top.name}.gds"
    ly.write(str(p))
    return p


def _new() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def test_extracts_as_hvt_and_matches_the_hvt_schematic():
    ly = _new()
    gds = _gds(ly, hvt_dlybuf(ly), "lvs")
    ext = subckt_devices(signoff.extract(CELL, gds=gds))[PREFIX + CELL]
    sch = subckt_devices(SCH)[PREFIX + CELL]
    p_ext = sorted((d.model, d.w, d.l) for d in ext if d.model in PFETS)
    assert p_ext == sorted((d.model, d.w, d.l) for d in sch if d.model in PFETS)
    assert {m for m, _, _ in p_ext} == {HVT}
    assert signoff.lvs(CELL, gds=gds, schematic=SCH).ok
    assert not signoff.lvs(CELL, gds=gds).ok            # against the library's svt schematic


def rows_of(ly: db.Layout, rows: list[list[str]], name: str) -> db.Cell:
    """Rows sharing VPWR (the second flipped), "D" = the hvt DLYBUF, "~" = mirrored in x."""
    scratch = _new()
    cells = {"D": hvt_dlybuf(ly)}
    top = ly.create_cell(name)
    for k, seq in enumerate(rows):
        x = 0.0
        for n in with_taps([CELL if s == "D" else "~" + CELL if s == "~D" else s for s in seq], scratch):
            base = n.lstrip("~")
            key = "D" if base == CELL else base
            if key not in cells:
                cells[key] = build(base, ly)
            x += _place(top, cells[key], x, k, mirror_x=n.startswith("~"))
    return top


def _drc_clean(ly: db.Layout, top: db.Cell, tag: str) -> dict:
    gds = _gds(ly, top, tag)
    wd = gds.parent
    return {"magic": magic.drc(gds, top.name, wd / "magic"),
            "mr": klayout_deck.drc(gds, top.name, wd / "mr.lyrdb"),
            "lydrc": klayout_deck.drc_lydrc(gds, wd / "lydrc.lyrdb")}


# abutted in a row beside cells without hvt, one FILL1 (0.46 um, over hvtp.space) between
# two copies, mirrored copies side by side; the second row the same, flipped onto the first
ROW = ["D", "INV_X1", "D", "FILL1", "D", "~D", "NAND2"]


def test_abutted_and_stacked_clean():
    ly = _new()
    assert _drc_clean(ly, rows_of(ly, [ROW, ROW], "hvt_stacked"), "stacked") == \
        {"magic": {}, "mr": {}, "lydrc": {}}


@pytest.mark.shortfall("dlybuf-hvt-any-placement")
def test_any_placement_clean():
    """The second row shifted so that hvt cells of the two rows meet corner to corner
    across the shared VPWR rail (and overlap by whole sites elsewhere)."""
    ly = _new()
    shifted = ["INV_X1", "D", "NAND2", "~D", "FILL1", "INV_X1", "D"]
    assert _drc_clean(ly, rows_of(ly, [ROW, shifted], "hvt_mixed"), "mixed") == \
        {"magic": {}, "mr": {}, "lydrc": {}}


def _damaged(tag: str, hvtp_box: db.DBox | None) -> Path:
    """The hvt DLYBUF with its hvtp replaced by `hvtp_box` (None: removed)."""
    ly = _new()
    c = hvt_dlybuf(ly)
    layer = ly.layer(*RULES.layer("hvtp"))
    c.shapes(layer).clear()
    if hvtp_box is not None:
        c.shapes(layer).insert(hvtp_box)
    return _gds(ly, c, tag)


def test_hvtp_removed_fails_lvs():
    assert not signoff.lvs(CELL, gds=_damaged("no_hvtp", None), schematic=SCH).ok


def test_hvtp_short_of_a_gate_is_flagged():
    """hvtp ending 0.1 um above the top of the pfet gates (hvtp.3 asks hvtp.enc_gate)."""
    ly = _new()
    c = build(CELL, ly)
    gates = (db.Region(c.begin_shapes_rec(ly.layer(*RULES.layer("poly"))))
             & db.Region(c.begin_shapes_rec(ly.layer(*RULES.layer("diff"))))
             & db.Region(c.begin_shapes_rec(ly.layer(*RULES.layer("nwell")))))
    top = gates.bbox().top * ly.dbu
    w = c.dbbox_per_layer(ly.layer(*RULES.layer("prboundary"))).width()
    assert top + RULES["hvtp.enc_gate"] <= H      # the intact cell encloses by the rule
    gds = _damaged("short_hvtp", db.DBox(0, T("nwell_edge"), w, round(top + 0.1, 3)))
    found = klayout_deck.drc_lydrc(gds, gds.with_suffix(".lyrdb"))
    assert any("hvtp" in k.lower() for k in found), found     # intact: test_abutted_and_stacked_clean


def test_generator_refuses_a_gate_near_the_hvtp_edge():
    ly = _new()
    c = frame(ly, "near_edge", 3)
    e = T("nwell_edge")
    box(c, "diff", 0.4, e + 0.1, 0.9, e + 0.6)          # a pfet gate 0.1 um into the pull-up half
    box(c, "poly", 0.6, e - 0.05, 0.75, e + 0.75)
    with pytest.raises(ValueError, match=r"hvtp\.3"):
        hvt_pullups(c)


def test_flavour_read_from_the_schematic():
    with pytest.raises(ValueError, match="one pfet flavour per cell"):
        pullup_device(CELL, CASE / "DLYBUF_mixed_vt.spice")
    assert pullup_device(CELL, SCH) == HVT
    assert pullup_device(CELL) == PFETS[0]             # the library's DLYBUF: svt
