"""What is asked and not built is in the shortfall list (issue 17, item 6).

kitedge/asked.yaml keeps, per open issue, the cells, Liberty corners and error-detecting
styles it asks for; the rows of shortfall.yaml name what they stand for (`cells`, `corners`,
`rules`). kitedge.shortfall.gaps() holds the list to them:
* (a) a cell asked for is a MACRO in lib/kitedge.lef or named by a row;
* (b) no open row names a cell that exists (it moves to `met`, whose cells must exist);
* (c) the same for corners against lib/kitedge_<corner>.lib;
* (d) every rule-table entry Magic does not confirm is named by one row, which says why;
* a row names only what some issue asks for, and its `asked` names that issue.
The committed list passes; the sample pair tests/cases/shortfall/asked/good/ passes against
its own small LEF, Liberty folder and rule table; every damaged copy in
tests/cases/shortfall/asked/gaps/ fails with exactly the one fault its first line names.
Malformed asked files (tests/cases/shortfall/asked_malformed/) are refused by the loader;
malformed `cells`/`corners`/`rules` in a list are among tests/cases/shortfall/malformed/
(tests/test_shortfall.py).
"""
from __future__ import annotations

import os
import re
import subprocess
import sys

import pytest

from kitedge import shortfall
from kitedge.rules import RULES, RuleTable
from kitedge.tools import REPO

CASES = REPO / "tests" / "cases" / "shortfall"
SAMPLE = CASES / "asked"
GAPS = sorted((SAMPLE / "gaps").glob("*.yaml"))
ASKED_MALFORMED = sorted((CASES / "asked_malformed").glob("*.yaml"))


def _expect(path) -> str:
    return re.match(r"# expect: (.*)", path.read_text()).group(1)


def _sample_gaps(listing=SAMPLE / "good" / "list.yaml", asked=SAMPLE / "good" / "asked.yaml") -> list[str]:
    return shortfall.gaps(shortfall.load(listing), shortfall.load_asked(asked),
                          shortfall.built(SAMPLE / "lib" / "kitedge.lef", SAMPLE / "lib"),
                          RuleTable(SAMPLE / "rules.yaml"))


# ------------------------------------------------------------------ the committed list
def test_committed_list_holds_what_is_asked_and_not_built():
    sf = shortfall.load(shortfall.DEFAULT)
    asked = shortfall.load_asked(shortfall.ASKED)
    assert shortfall.gaps(sf, asked, shortfall.built(), RULES) == []
    # the gates read something: the committed LEF and Liberty folder are found
    have = shortfall.built()
    assert "INV_X1" in have.cells and "tt_025C_1v80" in have.corners


def test_rule_rows_are_the_entries_the_report_finds_magic_cannot_confirm():
    """The rows' entries are the table's non-Magic entries, and reports/rules.md (make rules)
    lists the same entries outside Magic's count: the count is the report's, not typed in."""
    sf = shortfall.load(shortfall.DEFAULT)
    named = {n for r in sf.rows for n in r.rules}
    table = set(shortfall.unconfirmed_by_magic(RULES))
    assert named == table
    assert _report_entries((REPO / "reports" / "rules.md").read_text()) == table
    # ... and a report that leaves one out does not agree with its table
    sample = set(shortfall.unconfirmed_by_magic(RuleTable(SAMPLE / "rules.yaml")))
    assert _report_entries((SAMPLE / "rules_report_missing.md").read_text()) != sample


def _report_entries(md: str) -> set[str]:
    """Entries listed in the sections of reports/rules.md for what Magic does not confirm."""
    out, on = set(), False
    for line in md.splitlines():
        if line.startswith("## "):
            on = line.startswith(("## Confirmed by KLayout only", "## Confirmed by sky130A.lydrc only",
                                  "## Not confirmable"))
        elif on and (m := re.match(r"- ([a-z][a-z0-9_]*(?:\.[a-z0-9_]+)+) \(", line)):
            out.add(m.group(1))
    return out


def test_asked_file_names_cells_and_corners_as_the_library_does():
    """Asked names are comparable with the LEF and lib/: no kitedge_ prefix, kit corner names."""
    asked = shortfall.load_asked(shortfall.ASKED)
    have = shortfall.built()
    cells = asked.names("cells")
    assert cells and not any(c.startswith(shortfall.PREFIX) for c in cells)
    # the corners that exist are among those asked, by the same names
    assert have.corners <= set(asked.names("corners")), have.corners


# ------------------------------------------------------------------ the gates on samples
def test_sample_pair_passes_every_gate():
    assert _sample_gaps() == []


@pytest.mark.parametrize("case", GAPS, ids=[p.name.split(".")[0] for p in GAPS])
def test_damaged_sample_fails_its_gate(case):
    kind = case.name.split(".")[-2]            # <name>.list.yaml or <name>.asked.yaml
    found = _sample_gaps(**{"listing" if kind == "list" else "asked": case})
    assert len(found) == 1 and _expect(case) in found[0], found


@pytest.mark.parametrize("case", ASKED_MALFORMED, ids=[p.stem for p in ASKED_MALFORMED])
def test_malformed_asked_file_refused(case):
    with pytest.raises(shortfall.ShortfallError) as ei:
        shortfall.load_asked(case)
    assert _expect(case) in str(ei.value) and case.name in str(ei.value), str(ei.value)


# ------------------------------------------------------------------ printed and checked from the command line
def _run(*args, **env):
    e = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST_", "KITEDGE_SHORTFALL", "KITEDGE_ASKED"))}
    return subprocess.run([sys.executable, "-m", "kitedge.shortfall", *args], capture_output=True, text=True,
                          env={**e, "PYTHONPATH": str(REPO), **env})


def test_cli_check_passes_on_the_committed_list_and_names_a_gap():
    cp = _run("--check")
    assert cp.returncode == 0 and cp.stdout.count("\n") == 1, cp.stdout + cp.stderr
    # an asked file naming a cell that is neither built nor a row: one line for it, exit 1
    cp = _run("--check", "--asked", str(SAMPLE / "gaps" / "asked_cell_no_row.asked.yaml"))
    assert cp.returncode == 1 and "cell MISSINGCELL (asked by issue 91): not built" in cp.stdout, cp.stdout
    cp = _run("--check", KITEDGE_ASKED=str(CASES / "asked_malformed" / "no_title.yaml"))
    assert cp.returncode == 2 and cp.stdout == "" and "'title' must be a non-empty string" in cp.stderr


def test_rows_print_what_they_stand_for():
    lines = shortfall.render(shortfall.load(SAMPLE / "good" / "list.yaml"))
    assert lines[1] == ("  named by the rows: 1 cell not built; 1 Liberty corner not built; "
                        "2 rule-table entries no Magic run confirms")
    block = lines[lines.index("- newcell  [issue 91]"):][:6]
    assert block[4] == "    cells:    NEWCELL" and block[5].startswith("    test:"), block
    assert "    corners:  ss_100C_1v60" in lines and "    rules:    nsdm.width" in lines
    # a list without such rows prints as before: no count line, no empty fields
    plain = shortfall.render(shortfall.load(CASES / "session" / "list.yaml"))
    assert not any(l.startswith(("  named by", "    cells", "    corners", "    rules")) for l in plain)
