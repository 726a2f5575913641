"""Every rule-table entry confirmed by Magic drc(full): clean at its value, flagged one step under.

Runs the real confirmation (Magic and the KLayout deck) once per test session into a
temporary folder; nothing is read from committed results.
"""
import pytest

from kitedge.checks.confirm_rules import confirm, klayout_cells, magic_cells, names_in
from kitedge.checks.rule_patterns import Gen, Pattern, build_gds
from kitedge.rules import RULES


@pytest.fixture(scope="session")
def results(tmp_path_factory):
    return confirm(jobs=2, out=tmp_path_factory.mktemp("rules"))["entries"]


@pytest.mark.parametrize("entry", list(RULES.rules))
def test_entry_confirmed_by_magic(results, entry):
    r = results[entry]
    assert r["magic_clean_at"], f"{entry}: Magic flags {r['magic_rule']} at the value {r['value']}"
    assert r["magic_flagged_under"], (f"{entry}: Magic does not flag {r['magic_rule']} at {r['under_value']} "
                                      "(not confirmed: Magic has no such check, or the value is wrong)")


def test_damaged_spacing_caught_by_magic_and_klayout(tmp_path):
    """A clean poly-spacing pattern with its second poly moved one grid step closer."""
    gen = Gen()
    ok = gen.pattern("poly.space", "at")
    bad = Pattern("damaged", "poly", ok.value)
    polys = sorted(b for l, b in ok.shapes if l == "poly")
    for lay, b in ok.shapes:
        if b == polys[-1]:
            b = (b[0] - RULES.grid, b[1], b[2] - RULES.grid, b[3])
        bad.add(lay, b)
    gds = build_gds([ok, bad], tmp_path / "damaged.gds")
    mg = magic_cells(gds, [ok.cell, bad.cell], tmp_path / "magic")
    kl = klayout_cells(gds, [ok, bad], tmp_path / "damaged.lyrdb")
    assert not mg[ok.cell] and not kl[ok.cell]
    assert any("poly.2" in names_in(w) for w in mg[bad.cell]), mg[bad.cell]
    assert "poly.2" in kl[bad.cell], kl[bad.cell]
