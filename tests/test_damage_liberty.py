"""A Liberty delay halved, in every delay table (cell_rise / cell_fall of every timing arc)
of every cell, at every corner, in a copy of the committed text: the committed-vs-regenerated
comparison of tests/test_liberty.py (lib_diff, which test_committed_liberty_equals_regenerated
applies to the committed file and a full regeneration) names that cell and no other.
Copies are made at run time by kitedge.checks.damage.liberty_halved."""
from __future__ import annotations

import re

import pytest

from kitedge.charz.spec import CORNERS
from kitedge.cells import CELLS, PREFIX
from kitedge.checks import damage
from kitedge.views import liberty as L
from test_liberty import lib_diff


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", list(CELLS))
def test_halved_delay_is_caught(cell, corner):
    text = L.lib_path(corner).read_text()
    copies = damage.liberty_halved(text, cell)
    body = next(b for a, b in L._blocks(text, "cell") if a == PREFIX + cell)
    n_tables = len(re.findall(r"\b(cell_rise|cell_fall)\s*\(", body))
    assert len(copies) == n_tables
    if not copies:      # no timing arc (TAP, fillers, tie cells): nothing to halve
        assert "timing ()" not in body, cell
        return
    missed = []
    for what, bad in copies:
        d = lib_diff(text, bad)
        if not (len(d) == 1 and d[0].startswith(f"{PREFIX}{cell}:")):
            missed.append(f"{what}: {d}")
    assert not missed, missed
