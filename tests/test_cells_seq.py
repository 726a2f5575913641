"""Sign-off proofs for the sequential cells (DFF, LATCHP, LATCHN) made by kitedge.cells.seqgen.

Per cell: TAP | CELL | TAP and abutment arrays (two rows sharing VPWR, second row flipped,
cell abutted with itself and mirrored in x, TAPs at the ends; once alone, once with
neighbours behind a TAP) clean in Magic drc(full) and the kit KLayout deck; netgen LVS
of the lone cell against schematics/<CELL>.spice; the Magic extraction with parasitics
equal to the Verilog model at tt.
"""
import klayout.db as db
import pytest

from kitedge.checks import signoff
from kitedge.checks.rows import abutment_array, between_taps

CELLS = ["DFF", "LATCHP", "LATCHN"]
NEIGHBOURS = {"self": [], "neighbours": ["TAP", "INV_X1", "NAND2", "FILL1"]}
# every placement below in one layout: one Magic and one KLayout run (signoff.drc_many)
DRC = pytest.mark.xdist_group("cells_seq_drc")


@pytest.fixture(scope="module")
def drc():
    ly = db.Layout()
    ly.dbu = 0.001
    tops = {(c, "taps"): between_taps(c, ly)[1].name for c in CELLS}
    for c in CELLS:
        for k, nb in NEIGHBOURS.items():
            tops[(c, k)] = abutment_array(c, [n for n in nb if n in signoff.CELLS], ly,
                                          top_name=f"{c}_array_{k}")[1].name
    got = signoff.drc_many(ly, list(tops.values()), signoff.work("_contexts", "cells_seq"))
    return {key: got[t] for key, t in tops.items()}


@DRC
@pytest.mark.parametrize("cell", CELLS)
def test_drc_between_taps(cell, drc):
    d = drc[(cell, "taps")]
    assert not d["magic"] and not d["klayout"], d


@DRC
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("neighbours", list(NEIGHBOURS.values()), ids=list(NEIGHBOURS))
def test_drc_array(cell, neighbours, drc):
    d = drc[(cell, "neighbours" if neighbours else "self")]
    assert not d["magic"] and not d["klayout"], d


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(cell):
    r = signoff.lvs(cell)
    assert r.ok, r.report


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_sim_tt(cell):
    s = signoff.sim(cell, "tt")
    assert s.passed, s.summary()
