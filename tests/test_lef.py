"""LEF views: lib/kitedge.lef and lib/kitedge_site.lef are committed and must equal what
`python -m kitedge.views.lef` generates from the current cells.

When a cell is added or changed, regenerate the committed files
(`python -m kitedge.views.lef`) — the equality test fails until then, by design.
"""
import importlib.util
from pathlib import Path

import pytest

from kitedge.cells import CELLS, PREFIX
from kitedge.views import lef

_spec = importlib.util.spec_from_file_location(
    "lef_damage", Path(__file__).parent / "cases" / "lef" / "damage.py")
damage = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(damage)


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


@pytest.mark.parametrize("case", damage.CASES, ids=[c[0] for c in damage.CASES])
def test_damaged_copy_is_caught(committed, case, tmp_path):
    _, edit, expect = case
    bad_text = edit(committed)
    assert bad_text != committed
    (tmp_path / "damaged.lef").write_text(bad_text)     # a copy; the committed file is untouched
    problems = lef.check_geometry((tmp_path / "damaged.lef").read_text(), ["INV_X1"])
    assert any(expect in p for p in problems), problems
