"""`make block`'s checks that cannot run fail (kitedge/flow/block.py), on small text inputs.

Each reader a gate of the block reads gets a test that removes its input and one that
garbles it; each must raise ToolError naming what is missing or does not parse (never a
None, a zero or a "—" read as a pass). The inputs are the fixtures of tests/cases/block/
(first line: a deliberate test input; helper `case` drops it) and copies the tests damage.

- OpenSTA figures, block.read_sta (WNS / TNS / HOLD / HOLDTNS, each once per corner):
  removed test_sta_figure_removed; garbled test_sta_figure_garbled, test_sta_figure_twice.
- Per-pin hold path, block.read_pin_paths (the Razor D pins' hold slack, data arrival and
  capturing clock latency, and their setup slack): removed test_pin_section_removed,
  test_pin_path_line_removed, test_pin_without_path; garbled test_pin_path_garbled,
  test_pin_section_cut_short.
- Min pulse width, block.read_mpw (the Razor CLK high time against min_pulse_width_high):
  removed test_mpw_section_removed, test_razor_clk_without_check_fails; garbled
  test_mpw_garbled, test_mpw_cut_short.
- Routing DRC report, block.read_route_drc / route_drc_count (5_route_drc.rpt): removed
  test_route_drc_report_missing, test_route_drc_record_without_box; garbled
  test_route_drc_garbled.
- ORFS metrics, block.read_orfs_metrics (the report's areas, wirelength and routing DRC
  count): removed test_metrics_file_missing, test_metric_removed; garbled
  test_metrics_garbled.
- Routed DEF cell counts, block.read_def_cells (the Razor insertion checks): removed
  test_def_components_removed; garbled test_def_components_cut.
- The simulation's transport delays, block.sim_netlist (each Razor D / ERRSYNC ERR_IN pin
  gets its OpenSTA arrival): removed test_sim_netlist_without_arrival; garbled
  test_sim_netlist_instance_missed.
- Icarus, block.read_equal / read_late and block._vvp (vvp's exit status): removed
  test_icarus_result_line_removed; garbled test_icarus_result_garbled; a testbench that
  prints a good RESULT line and then ends with $fatal test_vvp_exit_status_fails; a
  testbench that does not compile test_iverilog_error_fails.
- OpenSTA itself, block.run_sta / sta_at (the real `sta` on the hand-written routed design
  tests/cases/block/tiny/): a positive control test_real_sta_reads_every_section; garbled
  Liberty test_real_sta_garbled_liberty; removed SPEF test_real_sta_missing_spef; a pin not
  in the netlist test_real_sta_unknown_pin.
- The runner, block.do_run / conclude: every check of a routed run whose results are
  missing is recorded as could-not-run, the command's status is 1 and the committed
  report is left alone: test_run_with_missing_results_fails_visibly.
"""
from __future__ import annotations

import json
import re
import shutil

import pytest

from kitedge.flow import block
from kitedge.tools import REPO, ToolError

CASES = REPO / "tests" / "cases" / "block"
PINS = ["rz_reg[0]/D", "errsync/ERR_IN"]
CLK = ["rz_reg[0]/CLK"]
TT_LIB = REPO / "lib" / "kitedge_tt_025C_1v80.lib"


def routed(tmp_path, spef: bool = True):
    """tiny/ as a routed run's results folder: 6_final.v and (spef) 6_final.spef, the names
    block.STA_HEAD reads (the SPEF is committed as .txt: *.spef is not kept in git)."""
    res = tmp_path / "res"
    res.mkdir()
    shutil.copy(CASES / "tiny" / "6_final.v", res)
    if spef:
        shutil.copy(CASES / "tiny" / "6_final_spef.txt", res / "6_final.spef")
    return res


def case(name: str) -> str:
    """A fixture's text without its first line (the line saying it is a test input)."""
    first, rest = (CASES / name).read_text().split("\n", 1)
    assert "Deliberate test input" in first, name
    return rest


def once(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, (old, text.count(old))
    return text.replace(old, new)


def section(log: str, kind: str, pin: str) -> str:
    """The text of one PINPATH / PINMAX section, its head and PINEND included."""
    m = re.search(rf"^{kind} {re.escape(pin)}\n.*?^PINEND\n", log, re.M | re.S)
    assert m, (kind, pin)
    return m.group(0)


def in_section(log: str, kind: str, pin: str, old: str, new: str) -> str:
    s = section(log, kind, pin)
    return log.replace(s, once(s, old, new))


# ------------------------------------------------------------------ OpenSTA figures
def test_sta_log_reads():
    """The undamaged log reads in full: the figures the damaged copies below lose."""
    s = block.read_sta(case("sta_tt_log.txt"), PINS, CLK)
    assert (s["wns_ns"], s["tns_ns"], s["hold_ns"], s["hold_tns_ns"]) == (3.5599, 0.0, -0.9137, -0.9137)
    d = s["pins"]["rz_reg[0]/D"]
    assert d == {"hold_slack": -0.9137, "min_arrival": 0.3903, "clock_latency": 0.113, "setup_slack": 4.7783}
    assert s["razor_hold_ns"] == -0.9137 and s["razor_min_arrival_ns"] == pytest.approx(0.3903 - 0.113)
    assert s["min_pulse"]["razor_required"] == 1.0559 and s["min_pulse"]["razor_unchecked"] == []


@pytest.mark.parametrize("key", list(block.STA_FIGURES))
def test_sta_figure_removed(key):
    log = re.sub(rf"^{key} .*\n", "", case("sta_tt_log.txt"), count=1, flags=re.M)
    with pytest.raises(ToolError, match=rf"0 {key} lines, expected one"):
        block.read_sta(log, PINS, CLK)


@pytest.mark.parametrize("bad,msg", [("3.53x79", "is not a number"), ("INF", "no constrained path was timed"),
                                     ("", "is not a number")])
def test_sta_figure_garbled(bad, msg):
    log = once(case("sta_tt_log.txt"), "WNS 3.5599\n", f"WNS {bad}\n")
    with pytest.raises(ToolError, match=f"WNS.*{msg}"):
        block.read_sta(log, PINS, CLK)


def test_sta_figure_twice():
    log = once(case("sta_tt_log.txt"), "HOLD -0.9137\n", "HOLD -0.9137\nHOLD 0.5000\n")
    with pytest.raises(ToolError, match="2 HOLD lines"):
        block.read_sta(log, PINS, CLK)


# ------------------------------------------------------------------ per-pin paths
@pytest.mark.parametrize("kind", ["PINPATH", "PINMAX"])
def test_pin_section_removed(kind):
    log = case("sta_tt_log.txt")
    log = log.replace(section(log, kind, "rz_reg[0]/D"), "")
    with pytest.raises(ToolError, match=rf"no {kind} section for rz_reg\[0\]/D"):
        block.read_pin_paths(log, PINS)


# one line of the hold path to rz_reg[0]/D removed: the figure it carries is then missing
@pytest.mark.parametrize("old,new,msg", [
    ("            -0.9137   slack (VIOLATED)\n", "", "0 slack lines"),
    ("             0.3903   data arrival time\n", "", r"data arrival time lines \[-0.3903\], expected t and -t"),
    ("   0.1130    0.1130   clock network delay (propagated)\n   0.0000    0.1130   clock reconvergence",
     "   0.0000    0.1130   clock reconvergence", r"\(capturing clock\): 0 clock network delay lines"),
])
def test_pin_path_line_removed(old, new, msg):
    log = in_section(case("sta_tt_log.txt"), "PINPATH", "rz_reg[0]/D", old, new)
    with pytest.raises(ToolError, match=rf"hold path to rz_reg\[0\]/D.*{msg}"):
        block.read_pin_paths(log, PINS)


def test_pin_without_path():
    """OpenSTA found no path to the pin (an unconstrained Razor D): no figures, an error."""
    log = case("sta_tt_log.txt")
    s = section(log, "PINPATH", "errsync/ERR_IN")
    log = log.replace(s, "PINPATH errsync/ERR_IN\nNo paths found.\nPINEND\n")
    with pytest.raises(ToolError, match=r"hold path to errsync/ERR_IN: OpenSTA reported no path"):
        block.read_pin_paths(log, PINS)


@pytest.mark.parametrize("kind,old,new,msg", [
    ("PINPATH", "-0.9137   slack", "-0.91O7   slack", "line does not parse: -0.91O7"),
    ("PINPATH", "0.1130   clock network delay (propagated)\n   0.0000    0.1130   clock reconvergence",
     "0.1O30   clock network delay (propagated)\n   0.0000    0.1130   clock reconvergence", "line does not parse"),
    ("PINPATH", "             0.3903   data arrival time\n", "             0.3093   data arrival time\n",
     r"data arrival time lines \[0.3093, -0.3903\], expected t and -t"),
    ("PINMAX", "4.7783   slack (MET)", "4.7783   slack (MEET)", "line does not parse"),
])
def test_pin_path_garbled(kind, old, new, msg):
    log = in_section(case("sta_tt_log.txt"), kind, "rz_reg[0]/D", old, new)
    with pytest.raises(ToolError, match=rf"path to rz_reg\[0\]/D.*{msg}"):
        block.read_pin_paths(log, PINS)


def test_pin_section_cut_short():
    log = case("sta_tt_log.txt")
    s = section(log, "PINPATH", "rz_reg[0]/D")
    log = log.replace(s, s[:len(s) // 2] + "\n")
    with pytest.raises(ToolError, match=r"PINPATH rz_reg\[0\]/D cut short"):
        block.read_pin_paths(log, PINS)


# ------------------------------------------------------------------ min pulse width
MPW_ROW = "rz_reg[0]/CLK (high)                    1.0559    1.2603    0.2044 (MET)\n"


def test_mpw_section_removed():
    log = re.sub(r"^MPW_BEGIN\n.*?^MPW_END\n", "", case("sta_tt_log.txt"), flags=re.M | re.S)
    with pytest.raises(ToolError, match="no MPW_BEGIN line"):
        block.read_sta(log, PINS, CLK)


def test_razor_clk_without_check_fails():
    """The Razor CLK pin's row gone (a Liberty that lost min_pulse_width_high): the reader
    reads an empty section, and the gate fails on the unchecked pin."""
    s = block.read_sta(once(case("sta_tt_log.txt"), MPW_ROW, ""), PINS, CLK)
    assert s["min_pulse"]["razor_unchecked"] == CLK
    assert block.mpw_failures("tiny", "tt", s["min_pulse"]) == ["tiny tt: no min_pulse_width_high check on rz_reg[0]/CLK"]


@pytest.mark.parametrize("new,msg", [
    (MPW_ROW.replace("1.2603", "1.26x3"), r"line does not parse: rz_reg\[0\]/CLK \(high\)"),
    (MPW_ROW.replace("1.2603", "1.2803"), r"rz_reg\[0\]/CLK \(high\) slack 0.2044 is not actual 1.2803 - required 1.0559"),
    (MPW_ROW.replace(" (high)", " high"), "line does not parse"),
])
def test_mpw_garbled(new, msg):
    with pytest.raises(ToolError, match=f"min pulse width report: {msg}"):
        block.read_mpw(once(case("sta_tt_log.txt"), MPW_ROW, new))


def test_mpw_cut_short():
    log = once(case("sta_tt_log.txt"), "MPW_END\n", "")
    with pytest.raises(ToolError, match="cut short, no MPW_END"):
        block.read_mpw(log)


# ------------------------------------------------------------------ routing DRC report
def test_route_drc_reads():
    assert block.read_route_drc(case("5_route_drc.rpt")) == 2
    assert block.read_route_drc("") == 0            # the router's report of a clean route


def test_route_drc_report_missing(tmp_path):
    with pytest.raises(ToolError, match=r"detailed-route DRC report: .*5_route_drc.rpt is missing"):
        block.route_drc_count(tmp_path / "5_route_drc.rpt")


def test_route_drc_record_without_box():
    rpt = once(case("5_route_drc.rpt"), "\tbbox = ( 41.825, 30.175 ) - ( 41.995, 30.345 ) on Layer met1\n", "")
    with pytest.raises(ToolError, match="violation record 1 .* has no bbox line"):
        block.read_route_drc(rpt)


@pytest.mark.parametrize("old,new,msg", [
    ("41.825, 30.175", "41.8x25, 30.175", "line 3: does not parse: bbox"),
    ("violation type: Metal Spacing", "violation: Metal Spacing", "line 4: does not parse"),
    ("violation type: Short\n", "", "line 1: does not parse .no `violation type:` before it"),
])
def test_route_drc_garbled(old, new, msg):
    with pytest.raises(ToolError, match=msg):
        block.read_route_drc(once(case("5_route_drc.rpt"), old, new))


# ------------------------------------------------------------------ ORFS metrics
def metrics_texts():
    return {f: case(f) for f in block.METRIC_FILES}


def test_metrics_read():
    m = block.read_orfs_metrics(metrics_texts())
    assert m["die_area_um2"] == 4122.6 and m["route_drc"] == 0 and m["wirelength_um"] == 5712
    assert m["classes"] == {"sequential_cell": 28, "multi_input_combinational_cell": 61}


def test_metrics_file_missing():
    t = {**metrics_texts(), "6_report.json": None}
    with pytest.raises(ToolError, match=r"finish__design__die__area \(die_area_um2\) in none of .*missing: 6_report.json"):
        block.read_orfs_metrics(t)


@pytest.mark.parametrize("fig", list(block.METRICS))
def test_metric_removed(fig):
    key = block.METRICS[fig]
    t = {n: re.sub(rf'^\s*"{key}": .*\n', "", s, flags=re.M) for n, s in metrics_texts().items()}
    t = {n: re.sub(r",(\s*\})", r"\1", s) for n, s in t.items()}      # the JSON still parses
    with pytest.raises(ToolError, match=rf"ORFS metric {key} \({fig}\) in none of"):
        block.read_orfs_metrics(t)


@pytest.mark.parametrize("old,new,msg", [
    ('"finish__design__core__area": 3391.1', '"finish__design__core__area": "N/A"',
     r"finish__design__core__area \(core_area_um2\) is 'N/A', not a number"),
    ('    "finish__design__instance__count__class:multi_input_combinational_cell": 61\n}\n', "",
     "6_report.json: not JSON"),
])
def test_metrics_garbled(old, new, msg):
    t = {**metrics_texts(), "6_report.json": once(case("6_report.json"), old, new)}
    with pytest.raises(ToolError, match=msg):
        block.read_orfs_metrics(t)


# ------------------------------------------------------------------ routed DEF cell counts
def test_def_cells_read():
    assert block.read_def_cells(case("6_final_def.txt")) == {
        "kitedge_BUF_X2": 1, "kitedge_DFF": 1, "kitedge_ERRSYNC": 1, "kitedge_INV_X1": 1,
        "kitedge_RZ2DFF": 1, "kitedge_TAP": 1}


def test_def_components_removed():
    d = re.sub(r"^COMPONENTS.*?^END COMPONENTS\n", "", case("6_final_def.txt"), flags=re.M | re.S)
    with pytest.raises(ToolError, match="no COMPONENTS ... END COMPONENTS section"):
        block.read_def_cells(d)


def test_def_components_cut():
    d = once(case("6_final_def.txt"), "    - inv kitedge_INV_X1 + PLACED ( 14000 6800 ) FS ;\n", "")
    with pytest.raises(ToolError, match="COMPONENTS declares 6 instances, 5 read"):
        block.read_def_cells(d)


# ------------------------------------------------------------------ Icarus
def test_icarus_logs_read():
    assert block.read_equal(case("sim_equal_log.txt"), 2000) == {
        "cycles": 2000, "compared": 1999, "mismatches": 0, "stage_err_cycles": 0}
    lt = block.read_late(case("sim_late_log.txt"))
    assert (lt["cycle"], lt["err"], lt["stage_err_after"], lt["stage_err_other_cycles"]) == (40, "1", "1", 0)


@pytest.mark.parametrize("name,reader,head", [("sim_equal_log.txt", lambda s: block.read_equal(s, 2000), "RESULT"),
                                              ("sim_late_log.txt", block.read_late, "LATE")])
def test_icarus_result_line_removed(name, reader, head):
    log = re.sub(rf"^{head} .*\n", "", case(name), flags=re.M)
    with pytest.raises(ToolError, match=f"0 {head} lines, expected one"):
        reader(log)


@pytest.mark.parametrize("name,old,new,n,msg", [
    ("sim_equal_log.txt", "compared=1999", "compared=19x9", 2000, "RESULT line does not parse"),
    ("sim_equal_log.txt", "stage_err=0\n", "stage_err=0\nRESULT cycles=2000 compared=0 mismatches=0 stage_err=0\n",
     2000, "2 RESULT lines"),
    ("sim_equal_log.txt", "cycles=2000", "cycles=1000", 2000, "RESULT counts 1000 cycles, 2000 vectors were given"),
    ("sim_late_log.txt", "stage_err_other=0", "stage_err_other=", None, "LATE line does not parse"),
])
def test_icarus_result_garbled(name, old, new, n, msg):
    log = once(case(name), old, new)
    with pytest.raises(ToolError, match=msg):
        block.read_equal(log, n) if n else block.read_late(log)


def sim_run(tmp_path, monkeypatch, netlist: str | None = None):
    """A Razor run whose routed results are tiny/ (netlist: another text for 6_final.v)."""
    res = routed(tmp_path)
    if netlist is not None:
        (res / "6_final.v").write_text(netlist)
    monkeypatch.setattr(block, "paths", lambda run: {"res": res})
    return block.Run("tiny", "kitedge", "tiny", "rz2dff")


def test_sim_netlist_delays_every_razor_pin(tmp_path, monkeypatch):
    sta_tt = block.read_sta(case("sta_tt_log.txt"), PINS, CLK)
    _, delays = block.sim_netlist(sim_run(tmp_path, monkeypatch), sta_tt, tmp_path / "gl.v")
    assert delays == {"rz_reg[0]/D": round(0.3903 - 0.113, 4), "errsync/ERR_IN": round(0.4777 - 0.113, 4)}


def test_sim_netlist_without_arrival(tmp_path, monkeypatch):
    """Removed input of the simulation's delays: OpenSTA's figures for a Razor D pin."""
    sta_tt = block.read_sta(case("sta_tt_log.txt"), PINS, CLK)
    del sta_tt["pins"]["rz_reg[0]/D"]
    with pytest.raises(ToolError, match=r"no OpenSTA min arrival for rz_reg\[0\]/D"):
        block.sim_netlist(sim_run(tmp_path, monkeypatch), sta_tt, tmp_path / "gl.v")


def test_sim_netlist_instance_missed(tmp_path, monkeypatch):
    """Garbled netlist: the Razor flop's escaped name ends at a line break, which the delay
    insertion does not take: it must say so, not simulate that pin without its delay."""
    v = once((CASES / "tiny" / "6_final.v").read_text(), "\\rz_reg[0]  (", "\\rz_reg[0]\n  (")
    sta_tt = block.read_sta(case("sta_tt_log.txt"), PINS, CLK)
    with pytest.raises(ToolError, match=r"delayed 1 Razor / ERRSYNC data pins of 2: missing rz_reg\[0\]/D"):
        block.sim_netlist(sim_run(tmp_path, monkeypatch, v), sta_tt, tmp_path / "gl.v")


def test_vvp_exit_status_fails(tmp_path):
    """vvp ends with status 1 ($fatal) after printing a well-formed RESULT line: the run
    failed, whatever it printed."""
    with pytest.raises(ToolError, match=r"(?s)vvp \(fatal\) exit status 1 .*testbench stopped"):
        block._vvp(tmp_path, "fatal", [], [CASES / "tb_fatal.v"])


def test_iverilog_error_fails(tmp_path):
    src = tmp_path / "tb_bad.v"
    src.write_text(once((CASES / "tb_fatal.v").read_text(), "endmodule", ""))   # cut short
    with pytest.raises(ToolError, match=r"iverilog \(bad\) exit status"):
        block._vvp(tmp_path, "bad", [], [src])


# ------------------------------------------------------------------ OpenSTA itself
def test_real_sta_reads_every_section(tmp_path):
    """The real `sta` on the hand-written routed design: every section the reader needs is
    there, as in the committed log (the control for the damaged runs below)."""
    s = block.sta_at(TT_LIB, routed(tmp_path), "tiny", PINS, CLK, tmp_path / "tt.tcl")
    assert set(s["pins"]) == set(PINS) and s["min_pulse"]["razor_unchecked"] == []
    assert s["lib"] == str(TT_LIB)
    # the committed log is this OpenSTA's text, line for line but for the figures and the
    # columns' padding (which move when lib/ is characterized again)
    def shape(text):
        return re.sub(r"[ \t]+", " ", re.sub(r"-?\d+\.\d+", "#", text))
    assert shape((tmp_path / "tt.log").read_text()) == shape(case("sta_tt_log.txt"))


def test_real_sta_garbled_liberty(tmp_path):
    """A Liberty cut off halfway, at the end of a line (a garbled file; a cut inside a quoted
    string gives another parse error): OpenSTA prints `Error: ... syntax error` and exits 1."""
    lib = tmp_path / "kitedge_tt_025C_1v80.lib"
    txt = TT_LIB.read_text()
    lib.write_text(txt[:txt.rindex("\n", 0, len(txt) // 2) + 1])
    with pytest.raises(ToolError, match=r"OpenSTA exit status 1 .*Error: .*kitedge_tt_025C_1v80.lib line \d+, syntax error"):
        block.sta_at(lib, routed(tmp_path), "tiny", PINS, CLK, tmp_path / "tt.tcl")


def test_real_sta_missing_spef(tmp_path):
    with pytest.raises(ToolError, match=r"Error: cannot read file .*6_final.spef"):
        block.sta_at(TT_LIB, routed(tmp_path, spef=False), "tiny", PINS, CLK, tmp_path / "tt.tcl")


def test_real_sta_spef_pin_not_in_the_netlist(tmp_path):
    """A SPEF that names a pin the netlist does not have: OpenSTA warns, drops that
    parasitic and times on; the runner makes the warning an error."""
    res = routed(tmp_path)
    spef = res / "6_final.spef"
    spef.write_text(spef.read_text().replace("*I errsync:CLK I", "*I errsync:NOPIN I", 1))
    with pytest.raises(ToolError, match=r"Warning"):
        block.sta_at(TT_LIB, res, "tiny", PINS, CLK, tmp_path / "tt.tcl")


def test_real_sta_unknown_pin(tmp_path):
    with pytest.raises(ToolError, match=r"report_checks command failed"):
        block.sta_at(TT_LIB, routed(tmp_path), "tiny", ["nosuch/D"], CLK, tmp_path / "tt.tcl")


# ------------------------------------------------------------------ the runner
def test_run_with_missing_results_fails_visibly(tmp_path, monkeypatch, capsys):
    """A Razor run whose ORFS step "succeeded" but left none of its results: every check is
    recorded as could-not-run (each naming what is missing), none crashes the others, the
    command's status is 1, and the report goes to build/block/, not reports/block.md."""
    monkeypatch.setattr(block, "OUT", tmp_path)
    monkeypatch.setattr(block, "run_orfs", lambda *a: {"rc": 0, "runtime_s": 0.0, "ok": True})
    run = next(r for r in block.RUNS if r.name == "kitedge")
    r = block.do_run(run, "dff", 1, 1)
    steps = [e.split(":", 1)[0] for e in r["check_errors"]]
    assert steps == ["ORFS metrics", "cell counts", "OpenSTA tt_025C_1v80", "OpenSTA ss_100C_1v60",
                     "DRC", "LVS", "Icarus routed vs RTL"], r["check_errors"]
    assert "5_2_route.json" in r["metrics"]["error"] and "6_final.def is missing" in r["cells"]["error"]
    assert "6_final.gds is missing" in r["drc"]["error"] and "6_final.odb is missing" in r["lvs"]["error"]
    assert all(r["sta"][c]["ok"] is False for c in block.prepare.CORNERS) and r["sim"]["ok"] is False
    committed = (REPO / "reports" / "block.md").read_text()
    res = {"flops": "dff", "liberty": "", "notes": [], "kitedge": r}
    assert block.conclude(res, [run], partial=False) == 1
    assert (REPO / "reports" / "block.md").read_text() == committed
    err = capsys.readouterr().err
    assert err.count("error: could not run: kitedge: ") == 7
    saved = json.loads((tmp_path / "results.json").read_text())
    assert saved["check_errors"] == [f"kitedge: {e}" for e in r["check_errors"]]
    md = (tmp_path / "block.md").read_text()
    assert "| WNS tt_025C_1v80 (ns) | ERROR (could not run) |" in md and "## Checks that could not run" in md
    assert "| late data in the window | ERROR (could not run) |" in md
