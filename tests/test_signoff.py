"""Per-cell sign-off of every library cell (one test per cell and step), and the
damaged copies each step must catch."""
import klayout.db as db
import pytest

from kitedge.cells import CELLS, PREFIX, build
from kitedge.checks import klayout_deck, magic, signoff
from kitedge.rules import RULES

LOGIC = [c for c in CELLS if c not in signoff.NO_LOGIC]
LVS_CELLS = [c for c in CELLS if c not in ("TAP", "FILL1", "FILL2", "FILL4")]


@pytest.mark.parametrize("cell", list(CELLS))
def test_drc_between_taps(cell):
    d = signoff.drc_between_taps(cell)
    assert d == {"magic": {}, "klayout": {}}


@pytest.mark.parametrize("cell", list(CELLS))
def test_drc_abutment_array(cell):
    d = signoff.drc_array(cell)
    assert d == {"magic": {}, "klayout": {}}


@pytest.mark.parametrize("cell", LVS_CELLS)
def test_lvs(cell):
    r = signoff.lvs(cell)
    assert r.match, r.report.read_text()[-3000:]
    assert r.ok, f"property/net/device errors: {r}"


@pytest.mark.parametrize("corner", signoff.CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_extracted_sim(cell, corner):
    if cell in ("TIEHI", "TIELO"):
        v = signoff.tie_level(cell, corner)
        assert (v > 0.9 * 1.8) if cell == "TIEHI" else (v < 0.1 * 1.8), v
    else:
        r = signoff.sim(cell, corner)
        assert r.n_checked > 0 and r.passed, r.summary()


def test_tap_straps_wells():
    p = signoff.tap_nets()
    assert len(p) == 2 and {"VPWR", "VPB"} & set(p) and {"VGND", "VNB"} & set(p), p


@pytest.mark.parametrize("cell", ["FILL1", "FILL2", "FILL4"])
def test_fill_has_no_device(cell):
    assert signoff.devices(cell) == 0


# ---------------------------------------------------------------- damaged copies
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
    """TAP with the well-tap licons removed: VPB no longer joins VPWR."""
    def cut(ly, top):
        nw = db.Region(top.shapes(_layer(ly, "nwell")))
        lic = top.shapes(_layer(ly, "licon1"))
        for s in [s for s in lic.each() if not (db.Region(s.bbox()) & nw).is_empty()]:
            lic.erase(s)
    gds, name = _damaged("TAP", cut, tmp_path)
    assert len(signoff.tap_nets(gds)) != 2


def test_damaged_spacing_is_caught_by_both_decks(tmp_path):
    """A li1 shape one grid step closer than li.space to the rail li1 of a cell."""
    def cut(ly, top):
        g, s, w = RULES.grid, RULES["li.space"], RULES["li.width"]
        y = RULES["li.width"] / 2 + s - g          # rail li1 top edge + spacing - one step
        top.shapes(_layer(ly, "li1")).insert(db.DBox(0.1, y, 0.1 + 1.0, y + w))
    gds, name = _damaged("FILL4", cut, tmp_path)
    m = magic.drc(gds, name, tmp_path)
    k = klayout_deck.drc(gds, name, tmp_path / "k.lyrdb")
    assert any("li.3" in r for r in m), m
    assert any("li.3" in r for r in k), k


def _lvs_of(cell, gds):
    return signoff.lvs(cell, gds=gds)


def test_damaged_gate_contact_removed_fails_lvs(tmp_path):
    """INV_X1 with the licons of its poly (gate) contact removed: A reaches no gate."""
    def cut(ly, top):
        npc = db.Region(top.shapes(_layer(ly, "npc")))
        lic = top.shapes(_layer(ly, "licon1"))
        gone = [s for s in lic.each() if not (db.Region(s.bbox()) & npc).is_empty()]
        assert gone
        for s in gone:
            lic.erase(s)
    gds, _ = _damaged("INV_X1", cut, tmp_path)
    assert not _lvs_of("INV_X1", gds).ok


def test_damaged_inputs_swapped_fails_lvs(tmp_path):
    """DFF with its D and CLK pin labels swapped."""
    def swap(ly, top):
        for li in (_layer(ly, "li1_label"), _layer(ly, "li1_pin")):
            for s in top.shapes(li).each():
                if s.is_text() and s.text_string in ("D", "CLK"):
                    s.text_string = "CLK" if s.text_string == "D" else "D"
    gds, _ = _damaged("DFF", swap, tmp_path)
    assert not _lvs_of("DFF", gds).ok


def test_damaged_inner_node_cut_fails_lvs(tmp_path):
    """DFF with the mcons of its internal met1 jumpers removed (rails untouched)."""
    from kitedge.template import H
    def cut(ly, top):
        m = top.shapes(_layer(ly, "mcon"))
        gone = [s for s in m.each() if 0.5 < s.dbbox().center().y < H - 0.5]
        assert gone
        for s in gone:
            m.erase(s)
    gds, _ = _damaged("DFF", cut, tmp_path)
    assert not _lvs_of("DFF", gds).ok
