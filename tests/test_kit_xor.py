"""House rule: no kit cell copied, renamed or traced (kitedge.checks.kit_xor).

Every real cell must pass; its damaged twins -- kit cells' shapes placed into our frame at
run time (in memory, from $PDK_ROOT), at several heights, mirrored and flipped -- must be
caught, and named."""
from __future__ import annotations

import klayout.db as db
import pytest

from kitedge.cells import CELLS, build
from kitedge.checks import kit_xor


@pytest.fixture(scope="module")
def kit():
    return kit_xor.kit()


_KEEP: list[db.Layout] = []     # a Cell dies with its Layout: keep the temporary layouts


def _layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    _KEEP.append(ly)
    return ly


@pytest.mark.parametrize("name", list(CELLS))
def test_no_cell_is_a_kit_copy(kit, name):
    cell = build(name, _layout())
    n, match, s, info = kit_xor.check_detail(cell, kit)
    sites = kit_xor.Kept(cell).sites
    # every kit cell of similar width; a filler compares with nothing (none of the layers)
    assert n == len(kit.similar(sites) if cell.name in kit_xor.frame_only() else kit.compared(sites))
    assert not kit_xor.is_copy(s), (
        f"{name} reproduces kit cell {match}: {s:.3f} >= {kit_xor.THRESHOLD} on every kept layer ({info})")


@pytest.mark.parametrize("src,dy,mirror,flip", kit_xor.TWINS,
                         ids=[f"{s.rsplit('__', 1)[1]}-{dy}{'-mx' if m else ''}{'-my' if f else ''}"
                              for s, dy, m, f in kit_xor.TWINS])
def test_kit_cell_in_our_frame_is_caught(kit, src, dy, mirror, flip):
    """The damaged twin: a kit cell's shapes in our frame, registered under our name."""
    cell = kit_xor.paste_kit(kit, src, _layout(), "kitedge_MYCELL", dy, mirror, flip)
    n, match, s, info = kit_xor.check_detail(cell, kit)
    assert kit_xor.is_copy(s) and match == src, (match, s, info)
    assert s == pytest.approx(1.0), info     # a copy keeps every shape of the kit cell


def test_rails_set_aside(kit):
    """Our frame's rails and the kit's are not compared: the inner li1/met1 of an empty frame
    is empty, and the kit inv_1's inner met1 is empty (its met1 is rails only)."""
    from kitedge.template import frame
    ours = kit_xor.Kept(frame(_layout(), "kitedge_EMPTY", 3))
    assert ours.area["li1"] == 0 and ours.area["met1"] == 0
    assert kit.kept("sky130_fd_sc_hd__inv_1").area["met1"] == 0


def test_width_filter(kit):
    cell = build("INV_X1", _layout())
    names = kit.similar(kit_xor.Kept(cell).sites)
    assert "sky130_fd_sc_hd__inv_1" in names            # 3 sites, as ours
    assert "sky130_fd_sc_hd__dfxtp_1" not in names      # 16 sites


def test_kit_cell_inside_a_cell_wider_than_the_kit_is_caught(kit):
    """A cell wider than every kit cell (as RZ2DFF) is compared with every kit cell no wider
    than it: the damaged twin is a kit cell (dfxtp_1) placed 10 sites into a 44-site frame
    of ours (a width no kit cell has), which must be found."""
    from kitedge.template import frame
    ly = _layout()
    twin = kit_xor.paste_kit(kit, "sky130_fd_sc_hd__dfxtp_1", ly, "kitedge_TWIN", 0.735)
    wide = frame(ly, "kitedge_WIDE", 44)
    wide.insert(db.DCellInstArray(twin.cell_index(), db.DTrans(db.DVector(10 * 0.46, 0))))
    wide.flatten(True)
    assert not kit.similar(kit_xor.Kept(wide).sites)        # no kit cell of similar width
    n, match, s, info = kit_xor.check_detail(wide, kit)
    assert kit_xor.is_copy(s) and match == "sky130_fd_sc_hd__dfxtp_1", (match, s, info)
