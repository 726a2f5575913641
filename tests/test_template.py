"""The 12-track template: frame geometry, TAP/FILL cells, and the justified tap spacing."""
import klayout.db as db
import pytest

from kitedge.cells import build
from kitedge.cells.tap import n_sites as tap_sites
from kitedge.checks import klayout_deck, magic
from kitedge.checks.latchup import lu_errors
from kitedge.checks.rows import abutment_array
from kitedge.rules import RULES
from kitedge.template import H, SITE, T, frame, pin_x, pin_y
from kitedge.tools import BUILD


def dbox(cell, layer):
    return cell.dbbox_per_layer(cell.layout().layer(*RULES.layer(layer)))


def test_frame_geometry():
    ly = db.Layout()
    ly.dbu = 0.001
    c = frame(ly, "F", 3)
    assert H == pytest.approx(12 * 0.34) and SITE == pytest.approx(0.46)
    assert dbox(c, "prboundary") == db.DBox(0, 0, 1.38, 4.08)
    assert dbox(c, "stdcell") == db.DBox(0, 0, 1.38, 4.08)
    m1 = db.Region(c.begin_shapes_rec(ly.layer(*RULES.layer("met1"))))
    rails = sorted((b.bottom * ly.dbu, b.top * ly.dbu) for b in m1.each_merged().__iter__() for b in [b.bbox()])
    assert rails == [pytest.approx((-0.24, 0.24)), pytest.approx((3.84, 4.32))]
    assert dbox(c, "nwell").bottom == pytest.approx(T("nwell_edge")) == pytest.approx(2.04)
    assert dbox(c, "psdm").bottom == pytest.approx(2.04) and dbox(c, "nsdm").top == pytest.approx(2.04)
    assert [pin_x(0), pin_x(1)] == [0.23, 0.69] and [pin_y(0), pin_y(1)] == [0.17, 0.51]


def test_bad_width_is_refused():
    with pytest.raises(ValueError, match="at least one site"):
        frame(db.Layout(), "Z", 0)


def test_tap_spacing_is_the_longest_clean_gap():
    """At the recorded gap the worst-case row is fully clean; one site more breaks LU.2/LU.3."""
    gap = T("tap_gap_sites")
    lu, every = lu_errors(gap)
    assert every == {}, every
    lu, _ = lu_errors(gap + 1)
    assert any("(LU.2)" in k for k in lu) and any("(LU.3)" in k for k in lu), lu
    assert T("tap_pitch") == pytest.approx((gap + tap_sites()) * SITE)


@pytest.mark.parametrize("name", ["TAP", "FILL1", "FILL2", "FILL4"])
def test_physical_only_cells_abut(name, tmp_path):
    ly, top = abutment_array(name, ["TAP", "FILL1", "FILL2", "FILL4"])
    gds = tmp_path / f"{top.name}.gds"
    ly.write(str(gds))
    assert magic.drc(gds, top.name, tmp_path) == {}
    assert klayout_deck.drc(gds, top.name, tmp_path / "k.lyrdb") == {}


def test_lone_fill_without_taps_is_flagged(tmp_path):
    """Damaged context: a FILL with no TAP must show the missing-tap rule (the check can fail)."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = build("FILL4", ly)
    gds = tmp_path / "f.gds"
    ly.write(str(gds))
    assert any("(nwell.4)" in k for k in magic.drc(gds, c.name, tmp_path))
