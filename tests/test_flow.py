"""pipe8 through ORFS on the Kitedge platform (`make block`, really run here) and its checks.

The run writes build/block/results.json; every figure below comes from that fresh run.
KITEDGE_FLOPS=latchpair selects the bring-up register mapping (then test_registers_are_dff
fails, as it should: the design asks for DFF).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import time

import pytest

from kitedge.tools import BUILD, REPO

RESULTS = BUILD / "block" / "results.json"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


@pytest.fixture(scope="module")
def res():
    t0 = time.time()
    RESULTS.unlink(missing_ok=True)
    cp = subprocess.run(["make", "block"], cwd=REPO, capture_output=True, text=True, timeout=1800)
    assert RESULTS.exists(), f"make block wrote no results:\n{cp.stdout[-3000:]}\n{cp.stderr[-3000:]}"
    assert RESULTS.stat().st_mtime >= t0
    r = json.loads(RESULTS.read_text())
    r["_elapsed"] = time.time() - t0
    return r


@pytest.fixture(scope="module")
def k(res):
    kk = res["kitedge"]
    assert kk["flow"]["ok"], f"ORFS on the Kitedge platform failed: {kk['flow'].get('errors')}"
    return kk


def test_registers_are_dff(res):
    assert res["flops"] == "dff", "run with the bring-up latch-pair registers, not the specified DFF"


def test_runtime(res):
    assert res["_elapsed"] < 15 * 60


def test_routing_drc_zero(k):
    assert k["metrics"]["route_drc"] == 0
    assert k["metrics"]["route_drc_rpt"] == 0


def test_magic_drc_full_clean(k):
    assert k["drc"]["magic_count"] == 0, k["drc"]["magic"]


def test_klayout_deck_clean(k):
    assert k["drc"]["klayout_count"] == 0, k["drc"]["klayout"]


def test_lvs_match(k):
    assert k["lvs"]["ok"], k["lvs"]


def test_icarus_equal(k):
    assert k["sim"]["ok"], k["sim"]
    assert k["sim"]["compared"] > 1000


@pytest.mark.parametrize("corner", CORNERS)
def test_hold_met(k, corner):
    h = k["sta"][corner]["hold_ns"]
    assert h is not None and h >= 0, k["sta"][corner]


def test_taps_cover_every_row(k, res):
    """TAP columns at the template pitch: every row holds TAPs, none farther apart than 65 sites."""
    d = (BUILD / "block/kitedge/results/kitedge/pipe8/base/6_final.def").read_text()
    rows: dict[int, list[int]] = {}
    for x, y in re.findall(r"kitedge_TAP \+ \w+ \( (\d+) (\d+) \)", d):
        rows.setdefault(int(y), []).append(int(x))
    nrows = len(re.findall(r"^ROW ", d, re.M))
    assert len(rows) == nrows
    for xs in rows.values():
        xs.sort()
        assert max(b - a for a, b in zip(xs, xs[1:])) <= 29900


def test_tap_pitch_matches_template():
    import yaml
    t = yaml.safe_load((REPO / "kitedge/template/template.yaml").read_text())
    tcl = (REPO / "kitedge/flow/platform/tapcell.tcl").read_text()
    pitch = int(re.search(r"set tap_pitch_sites (\d+)", tcl).group(1))
    assert pitch == t["tap_gap_sites"] + 2
    assert abs(pitch * t["site_width"] - t["tap_pitch"]) < 1e-6


def test_report_written(res):
    assert (REPO / "reports/block.md").stat().st_mtime >= RESULTS.stat().st_mtime - 5
