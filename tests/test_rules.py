"""Every rule-table entry confirmed by its checker: clean at its value, flagged one step under.

Default checker Magic drc(full); `checker: klayout` entries (Magic has no such check) by the
kit KLayout deck; `checker: lydrc` entries (neither Magic nor sky130A_mr.drc checks them)
by the kit's older sky130A.lydrc with FEOL on; `checker: none` entries must stay unflagged
by both decks.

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


BY = {c: [n for n, r in RULES.rules.items() if r.checker == c] for c in ("magic", "klayout", "lydrc", "none")}


@pytest.mark.parametrize("entry", BY["magic"])
def test_entry_confirmed_by_magic(results, entry):
    r = results[entry]
    assert r["magic_clean_at"], f"{entry}: Magic flags {r['magic_rule']} at the value {r['value']}"
    assert r["magic_flagged_under"], (f"{entry}: Magic does not flag {r['magic_rule']} at {r['under_value']} "
                                      "(not confirmed: Magic has no such check, or the value is wrong)")


DECK_NAME = {"klayout": "sky130A_mr.drc", "lydrc": "sky130A.lydrc (FEOL on)"}


@pytest.mark.parametrize("checker, entry", [(c, n) for c in DECK_NAME for n in BY[c]])
def test_entry_confirmed_by_klayout_deck(results, checker, entry):
    """Magic has no check for these (entry `why`); the named kit KLayout deck confirms them
    both ways. lydrc entries: sky130A_mr.drc must still not flag them (else move them)."""
    r, deck = results[entry], DECK_NAME[checker]
    assert r[f"{checker}_clean_at_rule"], f"{entry}: {deck} flags {r[f'{checker}_rule']} at the value {r['value']}"
    assert r[f"{checker}_flagged_under_rule"], (f"{entry}: {deck} does not flag {r[f'{checker}_rule']} at "
                                                f"{r['under_value']} (it flags {r[f'{checker}_under_new']})")
    if checker == "lydrc":
        assert not r["magic_flagged_under"] and not r["klayout_flagged_under_rule"], entry


def test_lydrc_runtime_copy_only_switches_feol(tmp_path):
    from kitedge.checks.klayout_deck import lydrc_deck
    from kitedge.tools import pdk_file
    kit = pdk_file("libs.tech/klayout/drc/{pdk}.lydrc").read_text().splitlines()
    ours = lydrc_deck().read_text().splitlines()
    diff = [(a, b) for a, b in zip(kit, ours) if a != b]
    assert len(kit) == len(ours) and diff == [("FEOL    = false # front-end-of-line checks",
                                               "FEOL    = true # front-end-of-line checks")], diff


def test_no_unconfirmed_entry():
    """Issue 2: an entry no deck confirms is a failing test, not a footnote. The loader still
    accepts `checker: none` (so such a rule can be recorded with its why), but the table
    must not hold one."""
    assert not BY["none"], f"entries confirmed by no deck: {BY['none']}"


@pytest.mark.parametrize("entry", list(RULES.rules))
def test_at_value_pattern_has_no_unexpected_errors(results, entry):
    """Any error of the at-value pattern (either deck; tap/latch-up context aside) must be
    one the entry declares in `at_also`."""
    assert not results[entry]["unexpected_at"], f"{entry}: at the value: {results[entry]['unexpected_at']}"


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


@pytest.mark.parametrize("checker, why, msg", [
    ("klayout", None, "needs a 'why'"),
    ("none", None, "needs a 'why'"),
    ("calibre", "x", "unknown checker"),
])
def test_checker_field_validated(tmp_path, checker, why, msg):
    import yaml
    from kitedge.rules import RuleTable, RuleTableError
    raw = yaml.safe_load(RULES.path.read_text())
    raw["rules"]["poly.width"]["checker"] = checker
    if why:
        raw["rules"]["poly.width"]["why"] = why
    (tmp_path / "t.yaml").write_text(yaml.safe_dump(raw))
    with pytest.raises(RuleTableError) as e:
        RuleTable(tmp_path / "t.yaml")
    assert "poly.width" in str(e.value) and msg in str(e.value), str(e.value)
