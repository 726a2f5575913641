"""House rule: no kit cell copied, renamed or traced (kitedge.checks.kit_xor)."""
from __future__ import annotations

import klayout.db as db
import pytest

from kitedge.cells import CELLS, build
from kitedge.checks import kit_xor


@pytest.fixture(scope="module")
def kit():
    return kit_xor.kit()


_KEEP: list[db.Layout] = []     # a Cell dies with its Layout: keep the temporary layouts


def _kit_copy(kit, src: str, new_name: str, trans: db.Trans | None = None) -> db.Cell:
    """A kit cell read into a fresh in-memory layout under another name (never written)."""
    ly = db.Layout()
    _KEEP.append(ly)
    ly.dbu = kit.layout.dbu
    c = ly.create_cell(new_name)
    c.copy_tree(kit.layout.cell(src))
    if trans is not None:
        c.flatten(True)
        c.transform(trans)
    return c


@pytest.mark.parametrize("name", list(CELLS))
def test_no_cell_equals_a_kit_cell(kit, name):
    ly = db.Layout()
    ly.dbu = 0.001
    n, match, frac = kit_xor.check(build(name, ly), kit)
    assert n >= 0
    assert not kit_xor.is_equal(frac), (
        f"{name} equals kit cell {match}: XOR/union {frac:.4f} < {kit_xor.THRESHOLD}")


def test_renamed_kit_cell_is_flagged(kit):
    c = _kit_copy(kit, "sky130_fd_sc_hd__inv_1", "kitedge_MYINV")
    n, match, frac = kit_xor.check(c, kit)
    assert n >= 2                                  # all 1.38 um wide kit cells compared
    assert kit_xor.is_equal(frac) and frac == 0.0
    assert match == "sky130_fd_sc_hd__inv_1"


def test_mirrored_kit_cell_is_flagged(kit):
    # nand2_1 flipped left-right (x mirror) and shifted back onto its boundary
    c = _kit_copy(kit, "sky130_fd_sc_hd__nand2_1", "kitedge_MYNAND", db.Trans(db.Trans.M90, 1380, 0))
    n, match, frac = kit_xor.check(c, kit)
    assert kit_xor.is_equal(frac), f"mirrored copy not flagged: {match} {frac:.4f}"


def test_threshold_below_closest_distinct_kit_designs(kit):
    # the two closest genuinely different kit designs must not count as equal
    a, b = (kit.regions(f"sky130_fd_sc_hd__{x}") for x in ("sdfrtn_1", "sdfrtp_1"))
    assert not kit_xor.is_equal(kit_xor._score(a, b))


def test_width_filter(kit):
    ly = db.Layout()
    ly.dbu = 0.001
    n, _, _ = kit_xor.check(build("INV_X1", ly), kit)
    assert n == len(kit.same_width(round(1.38 / kit_xor.GRID)))
    assert "sky130_fd_sc_hd__inv_1" in kit.same_width(round(1.38 / kit_xor.GRID))
