"""Figures live in generated reports, and the targets do what the README says.

* README.md quotes no measured figure: every number with a unit is a template dimension
  (kitedge/template/template.yaml), the rule grid or the kit's row height; a damaged
  README with a hand-typed figure is caught;
* reports/summary.md is what `python -m kitedge.summary` writes from the reports now;
* committed reports carry no machine path and no per-run wall time of a normal run
  (make test / block / rules / views);
* the Makefile: JOBS is the core count although OMP_NUM_THREADS=1 is exported (GNU
  nproc obeys it); every target the README names is in the header and in .PHONY.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from kitedge import summary
from kitedge.tools import REPO

UNIT = r"(ns|ps|fs|fJ|pJ|nJ|nW|uW|mW|um\^2|um²|um2|um|nm|mm|%|min|s|h|fC|fF|pF|V|mV|C|MHz|GHz|x)"
FIGURE = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)(?:\s*(?:-|to)\s*\d+(?:\.\d+)?)?\s?" + UNIT + r"(?![\w^²])")


def structural_numbers() -> dict[tuple[float, str], str]:
    """(number, unit) pairs the README may quote: design parameters, not measurements. The
    template's lengths (its float entries, um) may also appear in a product (0.46 x 4.08)."""
    t = yaml.safe_load((REPO / "kitedge/template/template.yaml").read_text())
    ok = {}
    for k, v in t.items():
        if isinstance(v, float):
            ok[(v, "um")] = ok[(v, "x")] = f"template.yaml {k}"
    rules = yaml.safe_load((REPO / "kitedge/rules/sky130.yaml").read_text())
    ok[(float(rules["grid"]), "um")] = "rule table grid"
    ok[(2.72, "um")] = "the kit's sky130_fd_sc_hd row height (its tech LEF), a kit parameter"
    return ok


def hand_figures(text: str) -> list[tuple[int, str]]:
    ok = structural_numbers()
    return [(i, m.group(0)) for i, line in enumerate(text.splitlines(), 1)
            for m in FIGURE.finditer(line) if (float(m.group(1)), m.group(2)) not in ok]


def test_readme_quotes_no_measured_figure():
    assert hand_figures((REPO / "README.md").read_text()) == []


def test_readme_scan_catches_a_hand_typed_figure():
    damaged = (REPO / "README.md").read_text() + (
        "\nOur INV_X1 leaks 0.51 nW; DFF 28.15 um^2 vs 20.02, 1.41x; CLK->Q 0.361 ns;"
        " make test took 23 min 28 s; 18 of 160 (12 %).\n")
    found = [f for _, f in hand_figures(damaged)]
    assert found == ["0.51 nW", "28.15 um^2", "1.41x", "0.361 ns", "23 min", "28 s", "12 %"], found


def test_summary_is_regenerated():
    assert summary.OUT.read_text() == summary.render(), "reports/summary.md is stale: run `make summary`"


def test_summary_refuses_a_report_without_its_table(tmp_path, monkeypatch):
    for f in (REPO / "reports").glob("*.md"):
        (tmp_path / f.name).write_text(f.read_text())
    (tmp_path / "kit_compare.md").write_text("# Kitedge against sky130_fd_sc_hd\n\nno tables\n")
    monkeypatch.setattr(summary, "REPORTS", tmp_path)
    with pytest.raises(summary.ReportFormatError, match="kit_compare.md: no table under 'Area, width"):
        summary.render()


MACHINE_PATH = re.compile(r"(?<![\w.])/(?:work|tmp|home|root|opt|usr|mnt|var)/")
RUN_TIME = re.compile(r"(?i)(\brun time\b|\bwall\b|`make [\w-]+` time)[^\n]*\d")
# reports written by a normal run: make test / block / rules / views / kitcompare
NORMAL_RUN_REPORTS = ("block.md", "rules.md", "kit_compare.md", "summary.md")


@pytest.mark.parametrize("name", sorted(p.name for p in (REPO / "reports").glob("*.md")))
def test_report_has_no_machine_path(name):
    text = (REPO / "reports" / name).read_text()
    assert not MACHINE_PATH.search(text), MACHINE_PATH.search(text).group(0)


@pytest.mark.parametrize("name", NORMAL_RUN_REPORTS)
def test_normal_run_report_has_no_run_time(name):
    hits = [l for l in (REPO / "reports" / name).read_text().splitlines() if RUN_TIME.search(l)]
    assert hits == [], hits


def test_report_scans_catch_damage():
    assert MACHINE_PATH.search("Liberty: /work/main/lib/kitedge_tt_025C_1v80.lib")
    assert not MACHINE_PATH.search("Liberty: lib/kitedge_tt_025C_1v80.lib; patterns build/rules/patterns.gds")
    assert RUN_TIME.search("Measured: 18.3 s wall for the confirm run (--jobs 2)")
    assert RUN_TIME.search("Run time 37 s. Method: see the docstring")
    assert RUN_TIME.search("| run time ORFS (s) | 348 |")
    assert RUN_TIME.search("- total `make block` time 618 s (2 runs in parallel)")
    assert not RUN_TIME.search("- 2 runs in parallel, NUM_CORES=2; wall times: build/block/results.json")


# ------------------------------------------------------------------ Makefile
def _make(*args: str, **env) -> subprocess.CompletedProcess:
    clean = {k: v for k, v in os.environ.items() if k not in ("JOBS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "-n", *args], cwd=REPO, capture_output=True, text=True,
                          env={**clean, **env})


def test_jobs_is_the_core_count():
    cores = os.sysconf("SC_NPROCESSORS_ONLN")
    cp = _make("test", OMP_NUM_THREADS="1")
    assert f"pytest -n {cores} tests" in cp.stdout, cp.stdout + cp.stderr
    assert "pytest -n 2 tests" in _make("test", "JOBS=2").stdout


def readme_targets() -> set[str]:
    text = (REPO / "README.md").read_text()
    return set(re.findall(r"`make ([a-z][\w-]*)", text)) | set(re.findall(r"^\s+make ([a-z][\w-]*)", text, re.M))


def makefile_problems(mk: str, targets: set[str]) -> list[str]:
    header = "\n".join(l for l in mk.splitlines() if l.startswith("#"))
    phony = set(re.search(r"^\.PHONY:(.*?)(?<!\\)$", mk, re.M | re.S).group(1).replace("\\\n", " ").split())
    out = []
    for t in sorted(targets):
        if t not in phony:
            out.append(f"make {t}: not in .PHONY")
        if not re.search(rf"make {re.escape(t)}\b", header):
            out.append(f"make {t}: not in the Makefile header")
        if not re.search(rf"^{re.escape(t)}:", mk, re.M):
            out.append(f"make {t}: no such target")
    return out


def test_makefile_lists_every_readme_target():
    targets = readme_targets()
    assert {"mc", "mc-long", "kitcompare", "release", "test", "block"} <= targets
    assert makefile_problems((REPO / "Makefile").read_text(), targets) == []


def test_makefile_check_catches_a_missing_target():
    mk = (REPO / "Makefile").read_text()
    damaged = re.sub(r"^#   make kitcompare.*\n", "", re.sub(r"(\.PHONY:[^\n]*?) kitcompare", r"\1", mk), flags=re.M)
    assert makefile_problems(damaged, {"kitcompare", "mc"}) == [
        "make kitcompare: not in .PHONY", "make kitcompare: not in the Makefile header"]


# ------------------------------------------------------------------ timing records
def test_timing_records_and_reports(tmp_path):
    """`kitedge.timing run` records wall/CPU/exit status and passes the status on; `report`
    tables the records, a failed run marked, a target without a record said so."""
    env = {**os.environ, "PYTHONPATH": str(REPO), "KITEDGE_BUILD": str(tmp_path), "JOBS": "2"}
    ok = subprocess.run([sys.executable, "-m", "kitedge.timing", "run", "rules", "--", "sleep", "0.3"], env=env)
    bad = subprocess.run([sys.executable, "-m", "kitedge.timing", "run", "views", "--", "false"], env=env)
    assert ok.returncode == 0 and bad.returncode == 1
    out = tmp_path / "times.md"
    subprocess.run([sys.executable, "-m", "kitedge.timing", "report", "--out", str(out)], env=env, check=True)
    rows = {l.split("|")[1].strip(): l for l in out.read_text().splitlines() if l.startswith("| `make")}
    assert "`sleep 0.3`" in rows["`make rules`"] and "| 0 s |" in rows["`make rules`"] and "| 2 |" in rows["`make rules`"]
    assert "FAILED, exit 1" in rows["`make views`"]
    assert "not measured in this checkout" in rows["`make block`"]
    assert not MACHINE_PATH.search(out.read_text())


def test_dry_run_records_nothing(tmp_path):
    """`make -n signoff` runs the $(MAKE) line (make does, for recursion): no record from it."""
    clean = {k: v for k, v in os.environ.items() if k not in ("JOBS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    subprocess.run(["make", "-n", "signoff", "CELL_NAMES=FILL1"], cwd=REPO, capture_output=True,
                   env={**clean, "KITEDGE_BUILD": str(tmp_path)})
    assert not (tmp_path / "times").exists() or not any((tmp_path / "times").iterdir())


def test_signoff_ends_with_a_summary_line(tmp_path):
    """`make signoff` ends with one line, cells passed / failed, and fails when one does
    (a cell that does not exist is the cheap failing cell)."""
    clean = {k: v for k, v in os.environ.items() if k not in ("JOBS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    cp = subprocess.run(["make", "signoff", "CELL_NAMES=NOSUCH", "JOBS=1"], cwd=REPO, capture_output=True,
                        text=True, env={**clean, "KITEDGE_BUILD": str(tmp_path)})
    assert cp.returncode != 0
    assert cp.stdout.strip().splitlines()[-1] == "signoff: 0 of 1 cells passed; failed: NOSUCH", cp.stdout


def test_every_test_file_has_one_capability():
    """`make times` books every test of make test to one capability (kitedge.timing)."""
    from kitedge.timing import CAPABILITIES
    mods = [m for ms in CAPABILITIES.values() for m in ms]
    assert len(mods) == len(set(mods)), "a test file under two capabilities"
    files = {p.stem for p in (REPO / "tests").glob("test_*.py")}
    assert files == set(mods), (sorted(files - set(mods)), sorted(set(mods) - files))


def _session(cells, corners):
    """A synthetic make test session: per cell, per cell-corner, per corner and Razor tests."""
    t0, tests = 1000.0, {}

    def add(nid, cpu):
        tests[nid] = {"seconds": cpu, "cpu_s": cpu, "outcome": "passed", "start": t0, "stop": t0 + cpu}
    for c in cells:
        add(f"tests/test_signoff.py::test_lvs[{c}]", 3.0)
        add(f"tests/test_damage.py::test_spacing_cut_caught_by_both_decks[{c}]", 1.0)
        for k in corners:
            add(f"tests/test_extracted_corners.py::test_extracted_sim_at_corner[{c}-{k}]", 2.0)
    for k in corners:
        add(f"tests/test_liberty.py::test_opensta_reads[{k}]", 5.0)
    add("tests/test_liberty.py::test_committed_liberty_equals_regenerated[x]", 10.0 * len(cells) * len(corners))
    add("tests/test_razor_ext.py::test_mc_early_data[tt_mm_025C_1v80]", 400.0)
    add("tests/test_flow.py::test_registers_are_dff", 300.0)
    return {"command": "pytest -n 2 tests", "wall_s": 100.0, "workers": 2, "started": "x", "commit": "y",
            "tests": tests}


def test_times_report_units_and_projection(monkeypatch):
    """The unit costs come out of the records as they went in (10 CPU-s of characterization
    and 2 of the extracted check per cell-corner, 4 per cell besides, 5 per corner, 1 per
    Monte Carlo sample), the fitted model gives back the session's own total at today's size,
    and a session without the characterization's record gets no projection (it says so)."""
    from kitedge import timing
    from kitedge.charz.spec import CELLS as CH, lib_corners
    cells = [c for c in CH if CH[c].kind != "phys"]
    phys = [c for c in CH if CH[c].kind == "phys"]
    corners = list(lib_corners())
    p = _session(cells + phys, corners)
    units = {"charz": {"booked_in": "tests/test_liberty.py", "cpu_total": 10.0 * len(cells) * len(corners),
                       "corners": {k: {c: 10.0 for c in cells} for k in corners}},
             "razor_mc": {"booked_in": "tests/test_razor_ext.py", "cpu_total": 400.0, "conditions": {
                 "a": {"samples": 100, "cpu": 100.0, "pilot_cpu": 50.0},
                 "b": {"samples": 100, "cpu": 100.0, "pilot_cpu": 50.0}}},
             "razor_bank": {"conditions": {"a": {"samples": 10, "cpu": 0.0, "pilot_cpu": 0.0},
                                           "b": {"samples": 10, "cpu": 0.0, "pilot_cpu": 0.0}}}}
    # the synthetic session's cells are the registry's
    u = timing.unit_costs(p, units)
    assert u["charz"] == pytest.approx(10.0) and u["xv"] == pytest.approx(2.0)
    assert u["signoff"] == pytest.approx(3.0) and u["per_cell"] == pytest.approx(4.0)
    assert u["per_corner"] == pytest.approx(5.0)
    assert u["razor_mc"]["per_sample"] == pytest.approx(1.0) and u["razor_mc"]["per_condition"] == pytest.approx(150.0)
    pr = timing.projection(p, u)
    total = sum(t["cpu_s"] for t in p["tests"].values())
    assert pr["cpu"](*pr["now"]) == pytest.approx(total)
    one_cell = pr["cpu"](len(CH) + 1, len(corners), 1, 2) - pr["cpu"](*pr["now"])
    assert one_cell == pytest.approx(4.0 + len(cells) / len(CH) * len(corners) * 12.0)
    text = "\n".join(timing._pytest_section(p, units))
    assert "characterization, per cell-corner" in text and "hours on two cores" in text
    assert "cells** (the goal: 60)" in text
    damaged = "\n".join(timing._pytest_section(p, {k: v for k, v in units.items() if k != "charz"}))
    assert "No projection" in damaged and "hours on two cores" not in damaged
