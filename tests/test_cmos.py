"""The static CMOS family generator (kitedge/cells/cmos.py): strip nets from the schematic
and the gate order, and the one-line refusals of a description that cannot be drawn.
The cells themselves go through sign-off, damage, LEF and pin access like every cell."""
import pytest

from kitedge.cells import CELLS, cmos

FAMILY = [c for c, (mod, _) in CELLS.items() if mod == "cmos"]


def _columns(cell):
    _, rows = cmos._schematic(cell)
    return cmos.columns(CELLS[cell][1]["order"].split(), rows)


def test_nand3_strips():
    """Series nfets share uncontacted inner strips; parallel pfets alternate VPWR / Y."""
    groups, nets, _ = _columns("NAND3")
    assert groups == [[0, 1, 2]]
    assert nets["n"] == ["VGND", "N2", "N1", "Y"]
    assert nets["p"] == ["VPWR", "Y", "VPWR", "Y"]


def test_and2_inverter_shares_the_rail_strip():
    """AND2 "XN B A": the output inverter first, sharing its rail strip with the NAND2:
    one diffusion, no break."""
    groups, nets, _ = _columns("AND2")
    assert groups == [[0, 1, 2]]
    assert nets["n"] == ["X", "VGND", "N1", "XN"]
    assert nets["p"] == ["X", "VPWR", "XN", "VPWR"]


def test_a_break_where_neighbours_share_no_net():
    """AND2 with the inverter last ("B A XN"): the NAND's output strip cannot be the
    inverter's rail strip, so the columns split into two diffusions."""
    _, rows = cmos._schematic("AND2")
    groups, nets, _ = cmos.columns(["B", "A", "XN"], rows)
    assert groups == [[0, 1], [2]]


@pytest.mark.parametrize("cell", FAMILY)
def test_every_device_placed_once(cell):
    _, rows = cmos._schematic(cell)
    _, _, devs = _columns(cell)
    for row in ("n", "p"):
        assert sorted(d.name for d in devs[row]) == sorted(d.name for d in rows[row])


def test_order_not_naming_the_gates_is_refused():
    _, rows = cmos._schematic("NAND3")
    with pytest.raises(cmos.PlanError, match=r"order C B D does not name the nfet gates A B C"):
        cmos.columns(["C", "B", "D"], rows)


def test_impossible_band_is_refused():
    """No rows to wire in: PlanError naming the nets, nothing drawn as if good."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    with pytest.raises(cmos.PlanError, match="net .*: no wiring"):
        cmos.build(ly, "kitedge_NAND3", order="C B A", rows=[0])
