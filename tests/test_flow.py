"""`make block` (really run here): pipe8 with Razor II output registers (RZ2DFF; RZ2DFFS + DCGEN),
the libcover design, and pipe8 on sky130hd, through ORFS, with their checks.

The run writes build/block/results.json; every figure below comes from that fresh run.
KITEDGE_FLOPS=latchpair selects the bring-up register mapping (then test_registers_are_dff
fails, as it should: the design asks for DFF).
"""
from __future__ import annotations

import json
import os
import re
import subprocess

import pytest

from kitedge.proc import exit_text
from kitedge.tools import BUILD, REPO

RESULTS = BUILD / "block" / "results.json"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


@pytest.fixture(scope="module")
def res():
    # bounded by its work (four designs through ORFS and their checks), not by a clock; its
    # wall and CPU time are figures in reports/times.md (make block runs through kitedge.timing)
    RESULTS.unlink(missing_ok=True)
    cp = subprocess.run(["make", "block"], cwd=REPO, capture_output=True, text=True)
    assert RESULTS.exists(), (f"make block wrote no results ({exit_text(cp.returncode)}):\n"
                              f"{cp.stdout[-3000:]}\n{cp.stderr[-3000:]}")
    return json.loads(RESULTS.read_text())


@pytest.fixture(scope="module")
def k(res):
    kk = res["kitedge"]
    assert kk["flow"]["ok"], f"ORFS on the Kitedge platform failed: {kk['flow'].get('errors')}"
    return kk


KITEDGE_RUNS = ("kitedge", "kitedge_rz2dffs", "kitedge_cover")
PIPE8_RUNS = ("kitedge", "kitedge_rz2dffs")


def run_of(res, name):
    r = res[name]
    assert r["flow"]["ok"], f"ORFS run {name} failed: {r['flow'].get('errors')}"
    return r


def test_every_check_ran(res):
    """Every check of every run could run: a reader that could not read its tool's output
    (kitedge.flow.block: a missing report section, a line that does not parse, a tool that
    exited with an error) is recorded in check_errors, never a pass."""
    assert res["check_errors"] == [], res["check_errors"]


def test_registers_are_dff(res):
    assert res["flops"] == "dff", "run with the bring-up latch-pair registers, not the specified DFF"


@pytest.mark.parametrize("name", KITEDGE_RUNS)
def test_routing_drc_zero(res, name):
    r = run_of(res, name)
    assert r["metrics"]["route_drc"] == 0
    assert r["metrics"]["route_drc_rpt"] == 0


@pytest.mark.parametrize("name", KITEDGE_RUNS)
def test_magic_drc_full_clean(res, name):
    r = run_of(res, name)
    assert r["drc"]["magic_count"] == 0, r["drc"]["magic"]


@pytest.mark.parametrize("name", KITEDGE_RUNS)
def test_klayout_deck_clean(res, name):
    r = run_of(res, name)
    assert r["drc"]["klayout_count"] == 0, r["drc"]["klayout"]


@pytest.mark.parametrize("name", KITEDGE_RUNS)
def test_lvs_match(res, name):
    r = run_of(res, name)
    assert r["lvs"]["ok"], r["lvs"]


@pytest.mark.parametrize("name", KITEDGE_RUNS)
@pytest.mark.parametrize("corner", CORNERS)
def test_hold_met(res, name, corner):
    r = run_of(res, name)
    h = r["sta"][corner]["hold_ns"]
    assert h is not None and h >= 0, r["sta"][corner]


@pytest.mark.parametrize("name", PIPE8_RUNS)
@pytest.mark.parametrize("corner", CORNERS)
def test_razor_window_hold(res, name, corner):
    """Every Razor D pin: hold slack >= 0 against the window hold (CLK high time + latch hold)."""
    r = run_of(res, name)
    s = r["sta"][corner]
    d = {p: v for p, v in s["pins"].items() if p.endswith("/D")}
    assert len(d) == 9
    assert all(v["hold_slack"] is not None and v["hold_slack"] >= 0 for v in d.values()), d
    assert s["razor_hold_ns"] >= 0


@pytest.mark.parametrize("name", PIPE8_RUNS)
def test_icarus_equal(res, name):
    r = run_of(res, name)
    assert r["sim"]["ok"], r["sim"]
    assert r["sim"]["compared"] > 1000 and r["sim"]["mismatches"] == 0
    assert r["sim"]["stage_err_cycles"] == 0


@pytest.mark.parametrize("name", PIPE8_RUNS)
def test_late_data_raises_stage_error(res, name):
    lt = run_of(res, name)["sim"]["late"]
    assert lt["ok"], lt
    assert lt["err"] == "1" and lt["stage_err_before"] == "0" and lt["stage_err_after"] == "1"
    assert lt["stage_err_other_cycles"] == 0


def _netlist(name):
    design = "libcover" if name == "kitedge_cover" else "pipe8"
    return (BUILD / f"block/{name}/results/kitedge/{design}/base/6_final.v").read_text()


def test_razor_insertion_rz2dff(res):
    c = run_of(res, "kitedge")["cells"]
    assert c.get("kitedge_RZ2DFF") == 9 and c.get("kitedge_ERRSYNC") == 1
    assert "kitedge_RZ2DFFS" not in c and "kitedge_DCGEN" not in c
    assert c.get("kitedge_DFF") == 19          # the input register stays plain
    assert re.search(r"output\s+stage_err", _netlist("kitedge"))


def test_razor_insertion_rz2dffs_dcgen_fanout(res):
    c = run_of(res, "kitedge_rz2dffs")["cells"]
    # nine flops, one DCGEN per group of up to eight (its designed fan-out): two groups
    assert c.get("kitedge_RZ2DFFS") == 9 and c.get("kitedge_DCGEN") == 2 and c.get("kitedge_ERRSYNC") == 1
    v = _netlist("kitedge_rz2dffs")
    dc = re.findall(r"kitedge_DCGEN\s+\S+\s*\((.*?)\);", v, re.S)
    nets = [re.search(r"\.DC\(([^()]*)\)", x).group(1).strip() for x in dc]
    for n in nets:
        sinks = re.findall(r"kitedge_RZ2DFFS\s+\S+\s*\([^;]*?\.DC\(" + re.escape(n) + r"\)", v, re.S)
        assert 1 <= len(sinks) <= 8, (n, len(sinks))


def test_every_library_cell_used(res):
    for name in KITEDGE_RUNS:
        run_of(res, name)
    assert res["cells_unused"] == [], res["cells_unused"]
    assert "kitedge_DLYBUF" in res["cells_used"]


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


# ------------------------------------------------- the Razor window as a clock constraint
def test_min_pulse_failures_without_sta():
    """What fails `make block` (block.mpw_failures), on made-up OpenSTA checks: a pulse
    0.1 ps short of its min pulse width, and a Razor CLK pin without a high check (a
    Liberty that lost min_pulse_width_high); a pulse exactly as long passes."""
    from kitedge.flow import block
    ok = [{"pin": "rz_0/CLK", "sense": "high", "required": 1.2, "actual": 1.2, "slack": 0.0}]
    assert block.mpw_failures("x", "tt", block.mpw_summary(ok, ["rz_0/CLK"])) == []
    short = [{**ok[0], "actual": 1.1999, "slack": -0.0001}]
    assert block.mpw_failures("x", "tt", block.mpw_summary(short, ["rz_0/CLK"]))
    low_only = [{**ok[0], "sense": "low"}]
    assert block.mpw_failures("x", "tt", block.mpw_summary(low_only, ["rz_0/CLK"]))
    assert block.mpw_failures("x", "tt", block.mpw_summary([], ["rz_0/CLK"]))


# at ss_100C_1v60 the block's clock (high 1.25 ns) is shorter than the Razor flops' minimum
# high time: shortfall row block-clock-high-ss
@pytest.mark.parametrize("name", PIPE8_RUNS)
@pytest.mark.parametrize("corner", [pytest.param(c, marks=pytest.mark.shortfall("block-clock-high-ss"))
                                    if c == "ss_100C_1v60" else c for c in CORNERS])
def test_clock_high_meets_min_pulse_width(res, name, corner):
    """OpenSTA at each corner: the clock's high time at every Razor CLK pin (routed, SPEF,
    propagated clock) is at least the Liberty's min_pulse_width_high (the shortest CLK high
    time that leaves the guarded window of 3 FO4); `make block` fails otherwise."""
    from kitedge.flow import block
    m = run_of(res, name)["sta"][corner]["min_pulse"]
    assert m["razor_required"] is not None and not m["razor_unchecked"], m
    assert len([c for c in m["checks"] if c["sense"] == "high" and c["pin"].endswith("/CLK")
                and c["required"] == m["razor_required"]]) >= 1
    assert block.mpw_failures(name, corner, m) == [], m["violations"][:5]


@pytest.mark.parametrize("name", PIPE8_RUNS)
@pytest.mark.parametrize("corner", CORNERS)
def test_min_pulse_check_catches_short_clock(res, name, corner, tmp_path):
    """The block's check on the damaged SDC tests/cases/block/clk_high.sdc: the routed run's
    clock with its high time moved so that the worst Razor CLK pin sees a pulse 2 ps under
    the Liberty figure (fails: make block would stop) and 2 ps over it (passes)."""
    from kitedge.flow import block
    run = next(r for r in block.RUNS if r.name == name)
    m = run_of(res, name)["sta"][corner]["min_pulse"]
    rz = set(block.razor_clock_pins(run))
    margin = min(c["actual"] - c["required"] for c in m["checks"] if c["pin"] in rz and c["sense"] == "high")
    sdc = block.SDC                # the design's SDC, as block.sta reads it
    high = block.sdc_clock(sdc)[1]
    for delta, bad in ((-0.002, True), (0.002, False)):
        h = high - margin + delta
        s = block.min_pulse_check(run, corner, REPO / "tests" / "cases" / "block" / "clk_high.sdc",
                                  tmp_path / f"{delta:+}", {"KITEDGE_SDC": str(sdc), "KITEDGE_CLK_HIGH": f"{h:.4f}"})
        fails = block.mpw_failures(name, corner, s)
        assert bool(fails) == bad, (delta, h, fails, s["razor_worst_slack"])
        assert s["razor_worst_slack"] == pytest.approx(delta, abs=2e-4), (delta, h, s["razor_worst_slack"])


def test_io_pins_become_metal_for_signoff(tmp_path):
    """The flow's IO pins (pin purpose only in ORFS's GDS) are metal in the copy sign-off
    checks: a top-cell met3 pin shape lands on met3 drawing; a subcell's pin shape and the
    other layers stay as they were."""
    import klayout.db as db
    from kitedge.flow import block
    from kitedge.rules import RULES
    ly = db.Layout()
    ly.dbu = 0.001
    top, sub = ly.create_cell("top"), ly.create_cell("sub")
    pin3, m3 = ly.layer(*RULES.layer("met3_pin")), ly.layer(*RULES.layer("met3"))
    top.shapes(pin3).insert(db.DBox(0, 0, 0.3, 0.3))
    top.shapes(m3).insert(db.DBox(0.3, 0, 0.6, 0.3))
    sub.shapes(pin3).insert(db.DBox(5, 5, 5.3, 5.3))
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    ly.write(str(tmp_path / "in.gds"))
    out = block.io_pins_as_metal(tmp_path / "in.gds", "top", tmp_path / "out.gds")
    got = db.Layout()
    got.read(str(out))
    t = got.cell("top")
    drawn = db.Region(t.shapes(got.layer(*RULES.layer("met3")))).merged()
    assert drawn.area() == db.Region(db.Box(0, 0, 600, 300)).area()
    assert db.Region(got.cell("sub").shapes(got.layer(*RULES.layer("met3")))).is_empty()
