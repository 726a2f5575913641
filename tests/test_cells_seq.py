"""Sign-off proofs for the sequential cells (DFF, LATCHP, LATCHN) made by kitedge.cells.seqgen.

Per cell: TAP | CELL | TAP and abutment arrays (two rows sharing VPWR, second row flipped,
cell abutted with itself and mirrored in x, TAPs at the ends; once alone, once with
neighbours behind a TAP) clean in Magic drc(full) and the kit KLayout deck; netgen LVS
of the lone cell against schematics/<CELL>.spice; the Magic extraction with parasitics
equal to the Verilog model at tt.
"""
import pytest

from kitedge.checks import signoff
from kitedge.checks.rows import abutment_array

CELLS = ["DFF", "LATCHP", "LATCHN"]


@pytest.mark.parametrize("cell", CELLS)
def test_drc_between_taps(cell):
    d = signoff.drc_between_taps(cell)
    assert not d["magic"] and not d["klayout"], d


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("neighbours", [[], ["TAP", "INV_X1", "NAND2", "FILL1"]], ids=["self", "neighbours"])
def test_drc_array(cell, neighbours):
    ly, top = abutment_array(cell, [n for n in neighbours if n in signoff.CELLS])
    d = signoff.drc(ly, top, signoff.work(cell, "arr_" + ("nb" if neighbours else "self")))
    assert not d["magic"] and not d["klayout"], d


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(cell):
    r = signoff.lvs(cell)
    assert r.ok, r.report


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_sim_tt(cell):
    s = signoff.sim(cell, "tt")
    assert s.passed, s.summary()
