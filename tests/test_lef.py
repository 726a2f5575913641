"""LEF views: lib/kitedge.lef and lib/kitedge_site.lef are committed and must equal what
`python -m kitedge.views.lef` generates from the current cells.

When a cell is added or changed, regenerate the committed files
(`python -m kitedge.views.lef`) — the equality test fails until then, by design.
"""
import pytest

from kitedge.cells import CELLS, PREFIX
from kitedge.checks import damage
from kitedge.views import lef


@pytest.fixture(scope="module")
def committed():
    assert lef.CELL_LEF.exists(), "lib/kitedge.lef missing: run python -m kitedge.views.lef"
    return lef.CELL_LEF.read_text()


def test_site_lef_is_regenerated():
    assert lef.SITE_LEF.read_text() == lef.site_lef()


def test_cell_lef_is_regenerated(committed):
    assert committed == lef.cell_lef(), \
        "lib/kitedge.lef is stale: run `python -m kitedge.views.lef` and commit it"


def test_every_cell_has_a_macro(committed):
    assert set(lef.parse_lef(committed)) == {PREFIX + c for c in CELLS}


@pytest.mark.parametrize("cell", list(CELLS))
def test_geometry(committed, cell):
    assert lef.check_geometry(committed, [cell]) == []


def test_openroad_reads_it():
    errs, masters = lef.check_openroad()
    assert errs == []
    for c in CELLS:
        assert PREFIX + c in masters, f"OpenROAD read no master {PREFIX + c}"
    # the sizes OpenROAD read (DB units: 1000 per um) equal the SIZE lines
    for name, m in lef.parse_lef(lef.CELL_LEF.read_text()).items():
        assert masters[name] == (round(m.size[0] * 1000), round(m.size[1] * 1000))


# Damaged copies of the committed LEF text (the committed file is never touched), made at
# run time by kitedge.checks.damage: (id, edit, message fragment the check must report).
CASES = [
    ("rail_moved_up_0.5um", lambda t: damage.move_pin(t, "kitedge_INV_X1", "VGND", 0.0, 0.5),
     "kitedge_INV_X1: PIN VGND met1"),
    ("pin_dropped", lambda t: damage.drop_pin(t, "kitedge_INV_X1", "Y"),
     "kitedge_INV_X1: layout pin Y missing"),
    ("size_wrong", lambda t: damage.resize(t, "kitedge_INV_X1", 0.46),
     "kitedge_INV_X1: SIZE"),
]


@pytest.mark.parametrize("case", CASES, ids=[c[0] for c in CASES])
def test_damaged_copy_is_caught(committed, case, tmp_path):
    _, edit, expect = case
    bad_text = edit(committed)
    assert bad_text != committed
    problems = lef.check_geometry(bad_text, ["INV_X1"])
    assert any(expect in p for p in problems), problems


@pytest.mark.parametrize("cell", list(CELLS))
def test_every_signal_pin_moved_one_step_is_caught(committed, cell):
    """Every signal pin of the cell moved one grid step (0.005 um) off its layout shape, in one
    copy: the check names each pin. A cell without signal pins (TAP, fillers) has no signal
    port in its Verilog model either."""
    bad, pins = damage.lef_pins_moved(committed, cell)
    signal = {p for p, d in lef.verilog_ports(cell).items() if d in ("input", "output")}
    assert set(pins) == signal, (pins, signal)
    if not pins:
        return
    assert bad != committed
    problems = lef.check_geometry(bad, [cell])
    missed = [p for p in pins if not any(x.startswith(f"{PREFIX}{cell}: PIN {p} ") and "not on the layout" in x
                                         for x in problems)]
    assert not missed, (missed, problems)
