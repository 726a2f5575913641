"""A sign-off check that cannot run fails: for each gate, its input removed and its input
garbled, each an error naming what is missing or wrong (never a clean, empty result).

  Magic DRC (kitedge.checks.magic.drc / drc_many, drc(full)):
    test_magic_drc_input_removed      GDS file absent; top cell not in the GDS (Magic's
                                      `load` of an absent name makes an empty cell)
    test_magic_drc_input_garbled      non-GDS bytes; a GDS cut short; a top holding no shapes;
                                      reports cut short or with a line that does not parse
                                      (read_drc_report); Magic's non-zero exit
  The kit's KLayout deck (kitedge.checks.klayout_deck, sky130A_mr.drc):
    test_klayout_deck_input_removed   GDS file absent; top cell not in the GDS
    test_klayout_deck_input_garbled   non-GDS bytes; a top holding no shapes (also through
                                      drc_slots); report databases that are not XML, name
                                      another top cell, or hold a marker without a category;
                                      KLayout's non-zero exit with a report written
  The kit-copy check (kitedge.checks.kit_xor):
    test_kit_copy_input_removed       our GDS absent; our top cell not in it; the kit GDS absent
    test_kit_copy_input_garbled       non-GDS bytes (ours and the kit's); a cell of ours holding
                                      none of the compared layers (the frame only, not a
                                      filler); a top holding no shapes; a cell without licon;
                                      a kit GDS without the compared layers

Every input is one small cell (INV_X1) built into a temporary folder; the kit-copy check
compares against a "kit" read from that same file (it has the compared layers and a
boundary), so the real kit is not read.
"""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as db
import pytest

from kitedge.cells import PREFIX, build
from kitedge.checks import kit_xor, klayout_deck, magic
from kitedge.template import frame
from kitedge.tools import ToolError

INV = PREFIX + "INV_X1"
EMPTY = "kitedge_EMPTY"           # a top cell with no shapes at all
ABSENT = PREFIX + "NOSUCH"        # a name that is no cell of the GDS


def _layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


@pytest.fixture(scope="module")
def files(tmp_path_factory) -> dict[str, Path]:
    """inv: INV_X1 alone; inv_empty: INV_X1 and an empty top; junk: bytes that are not a
    stream; cut: the first half of inv; frame: our 3-site frame (boundary, rails, wells)
    named as INV_X1; no_licon: INV_X1 with its licons removed; bare: a boundary only."""
    d = tmp_path_factory.mktemp("cannot_run")
    out = {}
    ly = _layout()
    build("INV_X1", ly)
    ly.write(str(d / "inv.gds"))
    out["inv"] = d / "inv.gds"
    ly.create_cell(EMPTY)
    ly.write(str(d / "inv_empty.gds"))
    out["inv_empty"] = d / "inv_empty.gds"
    out["junk"] = d / "junk.gds"
    out["junk"].write_bytes(b"deliberate test input: not a GDSII stream\n" * 20)
    data = out["inv"].read_bytes()
    out["cut"] = d / "cut.gds"
    out["cut"].write_bytes(data[: len(data) // 2])
    ly = _layout()
    frame(ly, INV, 3)
    ly.write(str(d / "frame.gds"))
    out["frame"] = d / "frame.gds"
    ly = _layout()
    c = build("INV_X1", ly)
    c.flatten(True)
    c.shapes(ly.layer(66, 44)).clear()
    ly.write(str(d / "no_licon.gds"))
    out["no_licon"] = d / "no_licon.gds"
    ly = _layout()
    c = ly.create_cell(INV)
    c.shapes(ly.layer(235, 4)).insert(db.Box(0, 0, 1380, 4080))
    ly.write(str(d / "bare.gds"))
    out["bare"] = d / "bare.gds"
    return out


def _fake_tool(tmp_path: Path, monkeypatch, name: str, body: str) -> None:
    """A stand-in for `name` first on PATH (a shell script written by the test)."""
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    exe = bindir / name
    exe.write_text("#!/bin/sh\n# deliberate test input: a tool that fails\n" + body)
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")


# ------------------------------------------------------------------ Magic DRC
def test_magic_drc_input_removed(files, tmp_path):
    gone = tmp_path / "absent.gds"
    with pytest.raises(ToolError, match=f"no GDS file {gone}"):
        magic.drc(gone, INV, tmp_path / "m0")
    with pytest.raises(magic.DrcReportError) as ei:
        magic.drc(files["inv"], ABSENT, tmp_path / "m1")
    assert f"{ABSENT} was not checked: not in the GDS" in str(ei.value), str(ei.value)
    assert str(files["inv"]) in str(ei.value) and ei.value.unchecked == {ABSENT: magic.NOT_IN_GDS}


@pytest.fixture(scope="module")
def magic_report(files, tmp_path_factory) -> Path:
    """A real report of Magic drc(full) on INV_X1 alone (it flags the well taps it lacks)."""
    wd = tmp_path_factory.mktemp("magic_report")
    errs = magic.drc(files["inv"], INV, wd)
    assert errs and all(n > 0 for n in errs.values()), errs
    return wd / f"{INV}.drc.txt"


def test_magic_drc_input_garbled(files, magic_report, tmp_path, monkeypatch):
    with pytest.raises(ToolError, match=f"{files['junk']} is not a GDSII stream"):
        magic.drc(files["junk"], INV, tmp_path / "m0")
    with pytest.raises(ToolError, match=f"Magic could not read {files['cut']} whole: Error while reading"):
        magic.drc(files["cut"], INV, tmp_path / "m1")
    with pytest.raises(magic.DrcReportError, match=f"{EMPTY} was not checked: holds no shapes") as ei:
        magic.drc_many(files["inv_empty"], [INV, EMPTY], tmp_path / "m2")
    assert ei.value.unchecked == {EMPTY: magic.HOLDS_NOTHING} and list(ei.value.checked) == [INV]

    # the report as written reads back; damaged copies of it do not
    good = magic_report.read_text().splitlines()
    assert good[0].startswith(f"cell\t{INV}\tbbox\t") and good[-1] == f"end\t{len(good) - 2}", good
    assert magic.read_drc_report(magic_report, INV)
    bad = {"header only": (good[:1], "cut short"),
           "end line lost": (good[:-1], "cut short"),
           "a line lost": (good[:1] + good[2:], f"holds {len(good) - 3} rule lines, its 'end' line says"),
           "no tab": (good[:1] + [good[1].replace("\t", " ")] + good[2:], ":2: Magic DRC report line"),
           "count not a number": (good[:1] + [good[1].rsplit("\t", 1)[0] + "\tmany"] + good[2:],
                                  ":2: Magic DRC report line"),
           "another top": ([good[0].replace(INV, "kitedge_NAND2")] + good[1:], ":1: not a Magic DRC report header"),
           "box lost": ([f"cell\t{INV}\tbbox\t0 0"] + good[1:], ":1: kitedge_INV_X1: bounding box does not parse"),
           "empty": ([], "empty Magic DRC report")}
    for what, (lines, msg) in bad.items():
        p = tmp_path / f"{what.replace(' ', '_')}.drc.txt"
        p.write_text("\n".join(lines) + ("\n" if lines else ""))
        with pytest.raises(magic.DrcReportError) as ei:
            magic.read_drc_report(p, INV)
        assert msg in str(ei.value) and str(p) in str(ei.value), (what, str(ei.value))
    with pytest.raises(magic.DrcReportError, match="wrote no report"):
        magic.read_drc_report(tmp_path / "absent.drc.txt", INV)

    # Magic's non-zero exit is an error, whatever it left behind
    _fake_tool(tmp_path, monkeypatch, "magic", "exit 1\n")
    with pytest.raises(ToolError, match=f"Magic DRC of {files['inv']} ended with exit status 1"):
        magic.drc(files["inv"], INV, tmp_path / "m3")


# ------------------------------------------------------------------ KLayout deck
def test_klayout_deck_input_removed(files, tmp_path):
    gone = tmp_path / "absent.gds"
    with pytest.raises(ToolError, match=f"no GDS file {gone}"):
        klayout_deck.drc(gone, INV, tmp_path / "k0.lyrdb")
    with pytest.raises(ToolError, match=f"no cell {ABSENT} in {files['inv']}"):
        klayout_deck.drc(files["inv"], ABSENT, tmp_path / "k1.lyrdb")
    with pytest.raises(ToolError, match=f"no GDS file {gone}"):
        klayout_deck.drc_lydrc(gone, tmp_path / "k2.lyrdb")


@pytest.fixture(scope="module")
def klayout_report(files, tmp_path_factory) -> Path:
    """A real report database of sky130A_mr.drc on INV_X1 (clean: no markers)."""
    rep = tmp_path_factory.mktemp("klayout_report") / "inv.lyrdb"
    assert klayout_deck.drc(files["inv"], INV, rep) == {}
    return rep


# one marker as the deck writes it (category quoted, cell, an edge pair)
ITEM = ("<item><tags/><category>'poly.1a'</category><cell>{cell}</cell><visited>false</visited>"
        "<multiplicity>1</multiplicity><values><value>edge-pair: (0,0;0,1)|(0.05,1;0.05,0)</value>"
        "</values></item>")


def test_klayout_deck_input_garbled(files, klayout_report, tmp_path, monkeypatch):
    with pytest.raises(ToolError, match=f"KLayout cannot read GDS {files['junk']}"):
        klayout_deck.drc(files["junk"], INV, tmp_path / "k0.lyrdb")
    with pytest.raises(ToolError, match=f"KLayout cannot read GDS {files['cut']}"):
        klayout_deck.drc(files["cut"], INV, tmp_path / "k1.lyrdb")
    with pytest.raises(ToolError, match=f"cell {EMPTY} of {files['inv_empty']} holds no shapes"):
        klayout_deck.drc(files["inv_empty"], EMPTY, tmp_path / "k2.lyrdb")
    ly = db.Layout()
    ly.read(str(files["inv_empty"]))
    with pytest.raises(ToolError, match=f"cell {EMPTY} of the layout given to drc_slots holds no shapes"):
        klayout_deck.drc_slots(ly, [INV, EMPTY], tmp_path / "slots.lyrdb")

    # the report database as written reads back; damaged copies of it do not
    text = klayout_report.read_text()
    assert klayout_deck._count(klayout_report, INV) == {}
    marked = text.replace("<items>", "<items>" + ITEM.format(cell=INV))
    bad = {"cut short": (text[: len(text) // 2], "not a KLayout report database (XML"),
           "another top": (text.replace(f"<top-cell>{INV}</top-cell>", "<top-cell>kitedge_NAND2</top-cell>"),
                           f"the report is of top cell 'kitedge_NAND2', not {INV}"),
           "no top": (text.replace(f"<top-cell>{INV}</top-cell>", ""), "'none named'"),
           "no items": (text.replace("<items>", "").replace("</items>", ""), "no <items> section"),
           "marker without category": (marked.replace("<category>'poly.1a'</category>", ""),
                                       "marker 1 has no category"),
           "marker without cell": (marked.replace(f"<cell>{INV}</cell><visited>", "<visited>"),
                                   "marker 1 has no cell"),
           "not a report": ("<html><body>deliberate test input</body></html>\n", "root element <html>")}
    assert klayout_deck._count(_write(tmp_path / "marked.lyrdb", marked), INV) == {"poly.1a": 1}
    for what, (body, msg) in bad.items():
        p = _write(tmp_path / f"{what.replace(' ', '_')}.lyrdb", body)
        with pytest.raises(ToolError) as ei:
            klayout_deck._count(p, INV)
        assert msg in str(ei.value) and str(p) in str(ei.value), (what, str(ei.value))

    # KLayout's non-zero exit is an error even when a report database was written
    _fake_tool(tmp_path, monkeypatch, "klayout",
               f'for a in "$@"; do case "$a" in report=*) cp "{klayout_report}" "${{a#report=}}";; esac; done\n'
               "exit 1\n")
    with pytest.raises(ToolError, match=f"sky130A_mr.drc on {files['inv']} ended with exit status 1"):
        klayout_deck.drc(files["inv"], INV, tmp_path / "k3.lyrdb")


def _write(p: Path, text: str) -> Path:
    p.write_text(text)
    return p


# ------------------------------------------------------------------ kit-copy check
@pytest.fixture(scope="module")
def small_kit(files) -> kit_xor.Kit:
    """A "kit" read from the INV_X1 file: the compared layers and a boundary, one cell."""
    return kit_xor.Kit(files["inv"])


def test_kit_copy_input_removed(files, small_kit, tmp_path):
    n, match, s, _ = kit_xor.check_gds(files["inv"], INV, small_kit)
    assert (n, match) == (1, INV) and s == pytest.approx(1.0)      # the control: a copy of itself
    gone = tmp_path / "absent.gds"
    with pytest.raises(ToolError, match=f"no GDS file {gone}"):
        kit_xor.check_gds(gone, INV, small_kit)
    with pytest.raises(ToolError, match=f"no cell {ABSENT} in {files['inv']}"):
        kit_xor.check_gds(files["inv"], ABSENT, small_kit)
    with pytest.raises(ToolError, match=f"no kit GDS file {gone}"):
        kit_xor.Kit(gone)


def test_kit_copy_input_garbled(files, small_kit):
    with pytest.raises(ToolError, match=f"KLayout cannot read GDS {files['junk']}"):
        kit_xor.check_gds(files["junk"], INV, small_kit)
    with pytest.raises(ToolError, match=f"KLayout cannot read kit GDS {files['cut']}"):
        kit_xor.Kit(files["cut"])
    with pytest.raises(kit_xor.KitXorError, match=f"{INV} holds none of the compared layers"):
        kit_xor.check_gds(files["frame"], INV, small_kit)
    with pytest.raises(ToolError, match=f"cell {EMPTY} of {files['inv_empty']} holds no shapes"):
        kit_xor.check_gds(files["inv_empty"], EMPTY, small_kit)
    with pytest.raises(kit_xor.KitXorError, match=rf"{INV} holds no licon \(66/44\)"):
        kit_xor.check_gds(files["no_licon"], INV, small_kit)
    with pytest.raises(kit_xor.KitXorError, match=f"kit GDS {files['bare']} lacks compared layer"):
        kit_xor.Kit(files["bare"])
    with pytest.raises(kit_xor.KitXorError, match=f"kit GDS {files['frame']} lacks compared layer"):
        kit_xor.Kit(files["frame"])


# ------------------------------------------------------------------ batch readers
# The primitive sweep (kitedge.checks.sweep) and the rule confirmation
# (kitedge.checks.confirm_rules) run Magic and the deck over many small cells at once.
def test_sweep_batch_input_removed(files, tmp_path):
    from kitedge.checks.sweep import magic_batch
    with pytest.raises(ToolError, match="no GDS file"):
        magic_batch(tmp_path / "absent.gds", [INV], tmp_path / "a")
    with pytest.raises(ToolError, match=f"no cell {ABSENT} in the GDS"):
        magic_batch(files["inv"], [INV, ABSENT], tmp_path / "b")


def test_sweep_batch_input_garbled(files, tmp_path):
    """A GDS cut short (Magic's reader says so and reads on), and a deck marker that
    belongs to none of the test cells (it used to be charged to '?')."""
    from kitedge.checks.sweep import klayout_batch, magic_batch
    with pytest.raises(ToolError):
        magic_batch(files["cut"], [INV], tmp_path / "c")
    ly = _layout()
    bad = ly.create_cell("narrow")          # one li1 sliver: li.1 width
    bad.shapes(ly.layer(67, 20)).insert(db.Box(0, 0, 50, 1000))
    ok = ly.create_cell("ok")
    ok.shapes(ly.layer(67, 20)).insert(db.Box(0, 0, 1000, 1000))
    top = ly.create_cell("top")
    for c, x in ((bad, 0), (ok, 5000)):
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Vector(x, 0))))
    g = tmp_path / "batch.gds"
    ly.write(str(g))
    places = {"ok": db.DBox(5, 0, 6, 1)}   # the sliver's cell is no test cell
    with pytest.raises(ToolError, match="belongs to no test cell"):
        klayout_batch(g, "top", places, tmp_path / "batch.lyrdb")


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>DELIBERATE TEST INPUT: a garbled marker</description>
 <top-cell>TOP</top-cell>
 <categories><category><name>x.1</name></category></categories>
 <cells><cell><name>TOP</name></cell></cells>
 <items><item>{category}<cell>TOP</cell><values><value>{value}</value></values></item></items>
</report-database>
"""


@pytest.mark.parametrize("category,value,msg", [
    ("<category>'x.1'</category>", "polygon: (900000,900000;900010,900000;900010,900010)",
     "outside the grid of patterns"),
    ("<category>'x.1'</category>", "", "without a position"),
    ("", "polygon: (0,0;1,0;1,1)", "without a category"),
], ids=["outside", "no_position", "no_category"])
def test_rule_batch_marker_garbled(monkeypatch, tmp_path, category, value, msg):
    """A rule-confirmation marker that cannot be charged to a pattern is an error (it used
    to be dropped)."""
    from kitedge.checks import confirm_rules
    report = tmp_path / "rules.lyrdb"
    monkeypatch.setattr(confirm_rules.klayout_deck, "drc",
                        lambda gds, top, rep: Path(rep).write_text(LYRDB.format(category=category, value=value)))
    with pytest.raises(ToolError, match=msg):
        confirm_rules.klayout_cells(tmp_path / "x.gds", [], report)
