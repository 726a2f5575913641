"""Extraction and LVS that cannot run fail, naming what is missing (a removed and a
garbled input for each gate).

Gates covered:
* Magic extraction (kitedge.checks.magic.extract / extract_many): removed - no GDS file, a
  top cell that is not in the GDS; garbled - a file of non-GDS bytes, a top cell that holds
  no shapes, a cell without devices or pins (Magic writes no .subckt), a layout whose pin
  texts carry a port order Magic cannot take.
* netgen LVS (kitedge.checks.lvs.lvs and its report reader read_report): removed - no
  layout netlist, a schematic without the cell, a report without its "Final result:" line,
  a JSON without the top circuit or without one of the lists the verdict reads; garbled -
  a JSON that does not parse, a JSON that is not a list of circuits, netgen's report cut
  short.
* The layout's carried port order (kitedge.cells.ports.carried): two indices for one pin,
  indices that are not 0..n-1.
"""
from __future__ import annotations

import json

import klayout.db as db
import pytest

from kitedge.cells import PREFIX, build, ports
from kitedge.checks import lvs as netgen, magic, signoff
from kitedge.checks.lvs import LvsError
from kitedge.checks.magic import ExtractionError
from kitedge.tools import REPO

CELL = "INV_X1"
TOP = PREFIX + CELL
SCH = REPO / "schematics" / f"{CELL}.spice"


def _layout() -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, build(CELL, ly)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    p = tmp_path_factory.mktemp("gds") / f"{CELL}.gds"
    _layout()[0].write(str(p))
    return p


@pytest.fixture(scope="module")
def good(tmp_path_factory, gds):
    """The cell's LVS extraction and a passing LVS of it (the controls)."""
    wd = tmp_path_factory.mktemp("good")
    sp = magic.extract(gds, TOP, wd / "ext", unique=True)
    r = netgen.lvs(sp, TOP, SCH, TOP, wd / "lvs")
    assert r.ok and r.port_orders[0] == r.port_orders[1], r
    return sp, r


# ------------------------------------------------------------------ Magic extraction
def test_extraction_without_gds_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no GDS file"):
        magic.extract(tmp_path / "absent.gds", TOP, tmp_path / "ext", unique=True)


def test_extraction_of_a_top_cell_not_in_the_gds_fails(gds, tmp_path):
    for unique in (False, True):        # Magic's own check, and the port-order read before it
        with pytest.raises(ExtractionError, match="no cell kitedge_NAND9|cell kitedge_NAND9 not in the GDS"):
            magic.extract(gds, PREFIX + "NAND9", tmp_path / f"ext{unique}", unique=unique)
    with pytest.raises(ExtractionError, match="cell kitedge_NAND9 not in the GDS"):
        magic.extract_many(gds, [TOP, PREFIX + "NAND9"], tmp_path / "many")


def test_extraction_of_a_garbled_gds_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"DELIBERATE TEST INPUT: not a GDS stream\n" * 20)
    with pytest.raises(ExtractionError, match="is not a GDSII stream"):
        magic.extract(bad, TOP, tmp_path / "ext")


def test_extraction_of_an_empty_or_deviceless_cell_fails(tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    ly.create_cell("empty")
    lone = ly.create_cell("li1_only")
    lone.shapes(ly.layer(67, 20)).insert(db.Box(0, 0, 1000, 1000))
    g = tmp_path / "cells.gds"
    ly.write(str(g))
    with pytest.raises(ExtractionError, match="cell empty holds no shapes"):
        magic.extract(g, "empty", tmp_path / "e1")
    with pytest.raises(ExtractionError, match="no .subckt li1_only"):
        magic.extract(g, "li1_only", tmp_path / "e2")


def _carrying(tmp_path, edit) -> db.Layout:
    ly, top = _layout()
    edit(ly, top)
    g = tmp_path / "carrying.gds"
    ly.write(str(g))
    return g


def _pin_text(ly, top, name):
    for l in ly.layer_indexes():
        for s in top.shapes(l).each(db.Shapes.STexts):
            if s.text_string == name and s.property(ports.PORT_PROPERTY) is not None:
                return top.shapes(l), s
    raise AssertionError(name)


def test_extraction_of_a_port_order_magic_cannot_take_fails(tmp_path):
    """Pin A's carried index moved to a text on a layer Magic reads no label from: the
    layout carries a port that Magic does not have, and the extraction names it."""
    def move(ly, top):
        shapes, s = _pin_text(ly, top, "A")
        t, pid = s.text, s.prop_id
        shapes.erase(s)
        top.shapes(ly.layer(236, 0)).insert(t, pid)
    g = _carrying(tmp_path, move)
    with pytest.raises(ExtractionError, match="carried port A is not a port"):
        magic.extract(g, TOP, tmp_path / "ext", unique=True)


def test_carried_order_with_two_indices_for_one_pin_fails(tmp_path):
    def twice(ly, top):
        shapes, s = _pin_text(ly, top, "Y")
        t = s.text
        t.trans = db.Trans(t.trans.disp + db.Vector(0, 10))
        shapes.insert(t, ly.properties_id({ports.PORT_PROPERTY: 0}))
    g = _carrying(tmp_path, twice)
    with pytest.raises(ExtractionError, match="pin Y carries indices"):
        magic.extract(g, TOP, tmp_path / "ext", unique=True)


def test_carried_order_with_a_gap_fails(tmp_path):
    def gap(ly, top):
        shapes, s = _pin_text(ly, top, "VNB")
        t, n = s.text, len(ports.port_order(CELL))
        shapes.erase(s)
        shapes.insert(t, ly.properties_id({ports.PORT_PROPERTY: n + 3}))
    g = _carrying(tmp_path, gap)
    with pytest.raises(ExtractionError, match="are not 0..5, each once"):
        magic.extract(g, TOP, tmp_path / "ext", unique=True)


# ------------------------------------------------------------------ netgen LVS
def test_lvs_without_layout_netlist_fails(tmp_path):
    with pytest.raises(LvsError, match="no layout netlist"):
        netgen.lvs(tmp_path / "absent.spice", TOP, SCH, TOP, tmp_path)


def test_lvs_against_a_schematic_without_the_cell_fails(good, tmp_path):
    sp, _ = good
    other = tmp_path / "other.spice"
    other.write_text("* DELIBERATE TEST INPUT: a schematic of another cell\n"
                     + (REPO / "schematics" / "NAND2.spice").read_text())
    with pytest.raises(LvsError, match=f"no .subckt {TOP}"):
        netgen.lvs(sp, TOP, other, TOP, tmp_path / "lvs")


def _report(good):
    _, r = good
    return r.report.read_text(), r.report.with_suffix(".json").read_text()


def test_report_reader_reads_the_control(good):
    text, js = _report(good)
    r = netgen.read_report(text, js, TOP, TOP)
    assert r.match and not (r.property_errors or r.bad_nets or r.bad_devices or r.pin_errors)


def test_report_without_final_result_fails(good):
    text, js = _report(good)
    cut = "\n".join(l for l in text.splitlines() if not l.startswith("Final result:"))
    with pytest.raises(LvsError, match="without a 'Final result:' line"):
        netgen.read_report(cut, js, TOP, TOP)


def test_report_cut_short_fails(good):
    text, js = _report(good)
    with pytest.raises(LvsError, match="Final result"):
        netgen.read_report(text[: len(text) // 2], js, TOP, TOP)


@pytest.mark.parametrize("key", ["devices", "nets", "badnets", "badelements", "pins"])
def test_json_without_a_list_the_verdict_reads_fails(good, key):
    text, js = _report(good)
    circuits = json.loads(js)
    for c in circuits:
        c.pop(key, None) if c.get("name") else None
    with pytest.raises(LvsError, match=f"lacks {key}"):
        netgen.read_report(text, json.dumps(circuits), TOP, TOP)


def test_json_without_the_top_circuit_fails(good):
    text, js = _report(good)
    circuits = [c for c in json.loads(js) if not c.get("name")]
    with pytest.raises(LvsError, match="holds 0 entries"):
        netgen.read_report(text, json.dumps(circuits), TOP, TOP)


@pytest.mark.parametrize("garbled", ['[{"name": ["kitedge_INV_X1", "kitedge_INV_X1"], "devices": [',
                                     '{"circuits": 1}', '[1, 2]'])
def test_garbled_json_fails(good, garbled):
    text, _ = _report(good)
    with pytest.raises(LvsError, match="does not parse|not a list of circuits"):
        netgen.read_report(text, garbled, TOP, TOP)


@pytest.mark.parametrize("setup", ["garbled", "absent"])
def test_netgen_without_its_setup_fails(good, tmp_path, monkeypatch, setup):
    """netgen reads on past a setup file it cannot read, with a warning only; the LVS
    wrapper makes that an error."""
    sp, _ = good
    bad = tmp_path / "setup.tcl"
    if setup == "garbled":
        bad.write_text("# DELIBERATE TEST INPUT: a garbled netgen setup\nthis is not tcl {\n")
    monkeypatch.setattr(netgen, "pdk_file", lambda *_: bad)
    with pytest.raises(LvsError, match="was not read cleanly|report missing"):
        netgen.lvs(sp, TOP, SCH, TOP, tmp_path / "lvs")


def test_extraction_of_a_truncated_gds_fails(gds, tmp_path):
    """A GDS cut short (its first half): Magic's reader says so on stderr and reads on; the
    extraction makes it an error."""
    cut = tmp_path / "cut.gds"
    data = gds.read_bytes()
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(ExtractionError):
        magic.extract(cut, TOP, tmp_path / "ext", unique=True)
