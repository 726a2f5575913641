"""The shortfall list (shortfall.yaml, kitedge/shortfall.py, the marker in tests/conftest.py).

* the committed list loads, every row's test exists and carries the row's marker, every
  marker in tests/ names a row;
* damaged lists (tests/cases/shortfall/malformed/) are refused, each naming its entry, by
  the loader, by `python -m kitedge.shortfall` (one line, exit 2) and by a pytest session
  (stopped before any test runs);
* a pytest session on a case file (tests/cases/shortfall/session/) with a copy of our
  conftest: an open row's failing test is xfailed, a listed test that passes FAILS, a
  broken (non-assertion) test stays failed, an unknown id or a marker/row mismatch fails,
  a met row's test runs normally; the list is printed, also when it is empty;
* nothing else in tests/ or kitedge/ skips or expects a failure (the scan finds exactly
  the damaged copy tests/cases/shortfall/uses_skip.py).
"""
from __future__ import annotations

import ast
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kitedge import shortfall
from kitedge.tools import REPO

CASES = REPO / "tests" / "cases" / "shortfall"
MALFORMED = sorted((CASES / "malformed").glob("*.yaml"))


def _env(**kw) -> dict:
    env = {k: v for k, v in os.environ.items()
           if not k.startswith(("PYTEST_", "KITEDGE_SHORTFALL", "KITEDGE_PYTEST_TIMES"))}
    return {**env, "PYTHONPATH": str(REPO), **kw}


# ------------------------------------------------------------------ the committed list
def _marker_ids(path: Path) -> dict[str, str]:
    """test function name -> row id of its @pytest.mark.shortfall("...") in one file: on the
    function itself, or on one of its parameters (pytest.param(..., marks=...) inside its
    parametrize decorator)."""
    out = {}
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            for dec in node.decorator_list:
                for d in ast.walk(dec):
                    if (isinstance(d, ast.Call) and isinstance(d.func, ast.Attribute)
                            and d.func.attr == "shortfall" and d.args and isinstance(d.args[0], ast.Constant)):
                        out[node.name] = d.args[0].value
    return out


def test_committed_list_consistent_with_tests():
    sf = shortfall.load(shortfall.DEFAULT)
    for e in (*sf.rows, *sf.met):
        for t in e.tests:
            f, func = t.split("::")[0], t.split("::")[1].split("[")[0]
            assert (REPO / f).is_file(), f"row '{e.id}': no file {f}"
            assert _marker_ids(REPO / f).get(func) == e.id, \
                f"row '{e.id}': {t} does not exist or lacks @pytest.mark.shortfall('{e.id}')"
    for f in sorted((REPO / "tests").glob("test_*.py")):
        for func, rid in _marker_ids(f).items():
            assert rid in sf.open_ids | sf.met_ids, f"{f.name}::{func} names unknown row '{rid}'"
            named = {t.split("[")[0] for t in sf.tests_of(rid)}      # a row may name one parameter
            assert f"tests/{f.name}::{func}" in named, f"row '{rid}' does not name {f.name}::{func}"
    assert all(r.command and r.asked and r.measured for r in sf.rows)


# ------------------------------------------------------------------ damaged lists
@pytest.mark.parametrize("case", MALFORMED, ids=[p.stem for p in MALFORMED])
def test_malformed_list_refused(case):
    expect = re.match(r"# expect: (.*)", case.read_text()).group(1)
    with pytest.raises(shortfall.ShortfallError) as ei:
        shortfall.load(case)
    assert expect in str(ei.value) and case.name in str(ei.value), str(ei.value)


def test_cli_prints_list_and_refuses_a_malformed_one(tmp_path):
    cp = subprocess.run([sys.executable, "-m", "kitedge.shortfall"], capture_output=True, text=True, env=_env())
    sf = shortfall.load(shortfall.DEFAULT)
    assert cp.returncode == 0 and all(f"- {r.id}" in cp.stdout for r in sf.rows), cp.stdout + cp.stderr
    bad = CASES / "malformed" / "duplicate_key.yaml"
    cp = subprocess.run([sys.executable, "-m", "kitedge.shortfall"], capture_output=True, text=True,
                        env=_env(KITEDGE_SHORTFALL=str(bad)))
    assert cp.returncode == 2 and cp.stdout == ""
    assert cp.stderr.count("\n") == 1 and "duplicate key 'goal'" in cp.stderr and "Traceback" not in cp.stderr


# ------------------------------------------------------------------ pytest sessions
def _session(tmp_path: Path, listing: Path, *args: str, **env: str) -> tuple[int, dict[str, str], str]:
    (tmp_path / "tests").mkdir()
    shutil.copy(REPO / "tests" / "conftest.py", tmp_path / "tests" / "conftest.py")
    shutil.copy(CASES / "session" / "case_tests.py", tmp_path / "tests" / "test_case.py")
    (tmp_path / "pytest.ini").write_text("[pytest]\n")
    cp = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-rA", "tests", *args],
                        cwd=tmp_path, capture_output=True, text=True,
                        env=_env(KITEDGE_SHORTFALL=str(listing), **env))
    out = cp.stdout + cp.stderr
    status = {}
    for m in re.finditer(r"^(PASSED|FAILED|ERROR|XFAIL|XPASS|SKIPPED) tests/test_case\.py::(\w+)", out, re.M):
        status.setdefault(m.group(2), m.group(1))
    return cp.returncode, status, out


@pytest.mark.parametrize("workers", ["0", "2"])
def test_session_outcomes(tmp_path, workers):
    """In one process and under pytest-xdist (as `make test` runs)."""
    times = tmp_path / "times" / "pytest.json"
    rc, st, out = _session(tmp_path, CASES / "session" / "list.yaml", "-n", workers, KITEDGE_PYTEST_TIMES=str(times))
    assert st == {
        "test_plain": "PASSED",
        "test_figure_not_met": "XFAIL",                     # open row, fails: expected
        "test_figure_listed_but_passes": "FAILED",          # open row, passes: the run fails
        "test_figure_broken_test": "FAILED",                # not an assertion: a broken test
        "test_figure_met_earlier_passes": "PASSED",         # met row: a normal test
        "test_figure_met_earlier_fails_again": "FAILED",
        "test_unknown_row": "ERROR",                        # id in no section
        "test_named_by_a_row_without_marker": "ERROR",
        "test_marker_row_names_other_test": "ERROR",
    }, out
    assert rc == 1
    assert "passed while row 'figure-now-met' is open" in out
    assert "unknown shortfall row id 'no-such-row'" in out
    assert "shortfall row 'figure-unmarked' names this test, but it has no" in out
    assert "shortfall row 'figure-wrong-test' does not name this test" in out
    assert "shortfall row 'figure-not-met': figure not yet met" in out
    # the list is printed at the end, every row, with what this run saw
    tail = out[out.index("shortfall list"):]
    assert "6 figure(s) not yet met" in tail
    for rid in ("figure-not-met", "figure-now-met", "figure-no-test"):
        assert f"- {rid}" in tail
    assert "this run, figure-not-met: tests/test_case.py::test_figure_not_met: xfailed" in tail
    # every test's duration and outcome recorded for `make times`
    rec = json.loads(times.read_text())["tests"]
    assert {n.split("::")[1]: t["outcome"] for n, t in rec.items()} == {
        k: {"PASSED": "passed", "FAILED": "failed", "ERROR": "error", "XFAIL": "xfailed"}[v] for k, v in st.items()}


def test_session_prints_an_empty_list(tmp_path):
    rc, st, out = _session(tmp_path, CASES / "session" / "empty.yaml", "-k", "test_plain or met_earlier_passes")
    assert rc == 0 and st == {"test_plain": "PASSED", "test_figure_met_earlier_passes": "PASSED"}, out
    assert "empty -- every listed figure is met" in out[out.index("shortfall list"):]


def test_session_stops_on_a_malformed_list(tmp_path):
    rc, st, out = _session(tmp_path, CASES / "malformed" / "bad_id.yaml")
    assert rc == pytest.ExitCode.USAGE_ERROR and st == {}, out
    assert "shortfall list: bad_id.yaml: rows 'Bad_ID': id must be lower-case" in out


# ------------------------------------------------------------------ no other skip or xfail
FORBIDDEN = {"skip", "skipif", "xfail", "importorskip", "skipIf", "skipUnless", "expectedFailure", "SkipTest"}
DESELECT = re.compile(r"(--deselect|--ignore|--runxfail|xfail_strict|(?<![\w-])-k\b|(?<![\w-])-m\b)")


def scan_python(path: Path) -> list[tuple[int, str]]:
    hits = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Attribute) and node.attr in FORBIDDEN:
            hits.append((node.lineno, node.attr))
        elif isinstance(node, ast.Name) and node.id in FORBIDDEN:
            hits.append((node.lineno, node.id))
        elif isinstance(node, ast.ImportFrom):
            hits += [(node.lineno, a.name) for a in node.names if a.name in FORBIDDEN]
    return sorted(hits)


def scan_repo(root: Path = REPO) -> dict[str, list[tuple[int, str]]]:
    """Every way a test could be skipped or expected to fail, outside the shortfall list:
    skip/xfail calls and marks in Python under tests/ and kitedge/, and deselection
    options where pytest is invoked (pytest.ini, Makefile, .ci/run)."""
    out = {}
    for top in ("tests", "kitedge"):
        for f in sorted((root / top).rglob("*.py")):
            h = scan_python(f)
            if h:
                out[str(f.relative_to(root))] = h
    for name in ("pytest.ini", "Makefile", ".ci/run"):
        f = root / name
        h = []
        for i, line in enumerate(f.read_text().splitlines() if f.exists() else [], 1):
            line = line.split("#")[0]
            if name != "pytest.ini":          # only what follows a pytest invocation
                parts = re.split(r"(?:^|\s)(?:\S*/)?pytest(?=\s|$)", line)
                if len(parts) < 2:
                    continue
                line = parts[-1]
            if m := DESELECT.search(line):
                h.append((i, m.group(1)))
        if h:
            out[name] = h
    return out


def test_no_skip_or_xfail_outside_the_list():
    found = scan_repo()
    damaged = "tests/cases/shortfall/uses_skip.py"
    # the damaged copy: every form is found (the scan can fail) ...
    assert [w for _, w in found.pop(damaged, [])] == [
        "importorskip", "skip", "SkipTest", "skipIf", "importorskip", "skip", "skipif", "xfail",
        "skip", "xfail", "SkipTest"], scan_python(REPO / damaged)
    # ... and nothing else in the repository
    assert found == {}, found


def test_deselect_scan_catches_options(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "kitedge").mkdir()
    (tmp_path / "pytest.ini").write_text("[pytest]\naddopts = -ra --deselect tests/test_x.py::test_y\n")
    (tmp_path / "Makefile").write_text("test:\n\tpytest -n 2 -k 'not slow' tests\nother:\n\techo -k\n")
    assert scan_repo(tmp_path) == {"pytest.ini": [(2, "--deselect")], "Makefile": [(2, "-k")]}


# ------------------------------------------------------------------ make release (item 8)
def _tags() -> str:
    return subprocess.run(["git", "tag", "-l"], cwd=REPO, capture_output=True, text=True).stdout


def test_release_refuses_while_the_list_holds_rows(tmp_path):
    listing = CASES / "session" / "list.yaml"
    rows = shortfall.load(listing).rows
    before = _tags()
    cp = subprocess.run([sys.executable, "-m", "kitedge.release", "--dry-run", "--notes", str(tmp_path / "n.md")],
                        capture_output=True, text=True, env=_env(KITEDGE_SHORTFALL=str(listing)))
    lines = cp.stderr.strip().splitlines()
    assert cp.returncode == 1 and len(lines) == len(rows), cp.stderr
    assert [l.split(":")[1].strip() for l in lines] == [f"shortfall row {r.id}" for r in rows]
    assert not (tmp_path / "n.md").exists() and _tags() == before


def test_release_refuses_through_make(tmp_path):
    """`make release` itself (not only the module) refuses with the committed list."""
    env = {k: v for k, v in _env().items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    sf = shortfall.load(shortfall.DEFAULT)
    cp = subprocess.run(["make", "-s", "release", "DRY_RUN=1"], cwd=REPO, capture_output=True, text=True, env=env)
    if sf.rows:
        assert cp.returncode != 0 and all(f"shortfall row {r.id}:" in cp.stderr for r in sf.rows), cp.stderr
    else:
        assert cp.returncode == 0, cp.stderr


def test_release_dry_run_proceeds_on_an_empty_list(tmp_path):
    before = _tags()
    notes = tmp_path / "notes.md"
    cp = subprocess.run([sys.executable, "-m", "kitedge.release", "--dry-run", "--notes", str(notes)],
                        capture_output=True, text=True, env=_env(KITEDGE_SHORTFALL=str(CASES / "session" / "empty.yaml")))
    assert cp.returncode == 0, cp.stderr
    assert "dry run: would tag v" in cp.stdout and _tags() == before
    text = notes.read_text()
    version = (REPO / "VERSION").read_text().strip()
    assert text.startswith(f"# Kitedge v{version}")
    # the figures come from the generated reports, as reports/summary.md has them
    from kitedge import summary
    for section in ("## Against sky130_fd_sc_hd", "## Razor II", "## Rule table", "## Blocks"):
        assert section in text
    for line in summary.OUT.read_text().splitlines():
        if line.startswith("| key-arc delay") or line.startswith("| area DFF"):
            assert line in text
