"""Per-cell sign-off of every library cell (one test per cell and step), and the
damaged copies each step must catch."""
import klayout.db as db
import pytest

from kitedge.cells import CELLS, PREFIX, build
from kitedge.checks import signoff
from kitedge.rules import RULES

LVS_CELLS = [c for c in CELLS if c not in ("TAP", "FILL1", "FILL2", "FILL4")]


# Every cell between TAPs and in its abutment array, all in one layout: one Magic session
# and one KLayout deck run for the library (signoff.drc_contexts), on one xdist worker.
DRC = pytest.mark.xdist_group("signoff_drc")


@pytest.fixture(scope="module")
def contexts():
    return signoff.drc_contexts(list(CELLS), signoff.work("_contexts", "test"))


@DRC
@pytest.mark.parametrize("cell", list(CELLS))
def test_drc_between_taps(cell, contexts):
    assert contexts[cell]["taps"] == {"magic": {}, "klayout": {}}


@DRC
@pytest.mark.parametrize("cell", list(CELLS))
def test_drc_abutment_array(cell, contexts):
    assert contexts[cell]["array"] == {"magic": {}, "klayout": {}}


@DRC
def test_damaged_copy_among_the_contexts_is_caught_in_its_own_slot(tmp_path):
    """The batch attributes every marker to its own placement: a NAND2 with one spacing cut
    (kitedge.checks.damage), placed between TAPs among intact cells in one layout, fails
    in both tools there and only there (the intact placements, one of them the same NAND2
    between TAPs, stay clean)."""
    from kitedge.checks import damage as D
    from kitedge.checks.rows import _place
    ly = db.Layout()
    ly.dbu = 0.001
    base = D.flat("NAND2", ly)
    (d,) = D.spacing_cut(base, "NAND2")
    good = [signoff.between_taps(c, ly)[1].name for c in ("INV_X1", "NAND2", "DFF")]
    bad = ly.create_cell("damaged_between_taps")
    x = 0.0
    for c in (ly.cell(PREFIX + "TAP"), ly.cell(d.top), ly.cell(PREFIX + "TAP")):
        x += _place(bad, c, x, 0)
    got = signoff.drc_many(ly, good + [bad.name], tmp_path)
    assert all(got[t] == {"magic": {}, "klayout": {}} for t in good), got
    assert got[bad.name]["magic"] and got[bad.name]["klayout"], got[bad.name]


@pytest.mark.parametrize("cell", LVS_CELLS)
def test_lvs(cell):
    r = signoff.lvs(cell)
    assert r.match, r.report.read_text()[-3000:]
    assert r.ok, f"property/net/device errors: {r}"


def test_tap_straps_wells():
    p = signoff.tap_nets()
    assert len(p) == 2 and {"VPWR", "VPB"} & set(p) and {"VGND", "VNB"} & set(p), p


@pytest.mark.parametrize("cell", ["FILL1", "FILL2", "FILL4"])
def test_fill_has_no_device(cell):
    assert signoff.devices(cell) == 0


# ---------------------------------------------------------------- damaged copies
# Every damage kind on every cell (spacing cut, contact removed, inner node cut, inputs
# swapped) is generated at run time in tests/test_damage.py. Here: the TAP's own check,
# and sign-off's handling of an extraction that holds no subckt.
def _damaged(cell, edit, tmp_path):
    """The cell generated, flattened, edited by `edit(layout, top)`, written to GDS."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = build(cell, ly)
    top.flatten(True)
    edit(ly, top)
    gds = tmp_path / f"{cell}_damaged.gds"
    ly.write(str(gds), db.SaveLayoutOptions())
    return gds, top.name


def _layer(ly, name):
    return ly.layer(*RULES.layer(name))


def test_damaged_tap_without_well_contact_is_caught(tmp_path):
    """TAP with the well-tap licons removed: VPB no longer joins VPWR. The extraction
    still holds the TAP subckt (a missing one raises, see below), now with three ports."""
    def cut(ly, top):
        nw = db.Region(top.shapes(_layer(ly, "nwell")))
        lic = top.shapes(_layer(ly, "licon1"))
        gone = [s for s in lic.each() if not (db.Region(s.bbox()) & nw).is_empty()]
        assert gone
        for s in gone:
            lic.erase(s)
    gds, name = _damaged("TAP", cut, tmp_path)
    p = signoff.tap_nets(gds)
    assert "VPB" in p and "VPWR" in p and not signoff.tap_straps(p), p


def test_extraction_without_subckt_fails(tmp_path, monkeypatch):
    """An extraction that holds no subckt of the cell is a failure, never an empty port list
    read as a result (it used to make the TAP check pass on a netlist of nothing)."""
    empty = tmp_path / "empty.spice"
    empty.write_text("* Magic wrote no subckt\n.end\n")
    with pytest.raises(ValueError, match="no .subckt kitedge_TAP"):
        signoff.ports(empty, PREFIX + "TAP")
    monkeypatch.setattr(signoff, "extract", lambda *a, **k: empty)
    clean = {"magic": {}, "klayout": {}}
    monkeypatch.setattr(signoff, "drc_contexts", lambda cells, wd: {c: {"taps": clean, "array": clean}
                                                                         for c in cells})
    res = {step: ok for step, ok, _ in signoff.run("TAP")}
    assert res == {"drc between taps": True, "drc abutment array": True, "tap straps wells": False}, res
