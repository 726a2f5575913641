"""A check that cannot run fails: the simulation gates' readers, each with its input removed
and garbled (every case must raise, the message naming what is missing and where).

Gates and the tests that cover them:
- extracted netlist against the Verilog model (kitedge.checks.logic_equiv: compare, run_spice
  -> read_wrdata, run_verilog -> read_chk), on INV_X1's hand schematic (ngspice and Icarus,
  about a second a run):
    removed  test_logic_equiv_netlist_removed, test_logic_equiv_model_removed,
             test_logic_equiv_ngspice_data_removed
    garbled  test_logic_equiv_model_stops_after_first_check (the model ends the run: 1 of 3
             times printed), test_logic_equiv_model_fails_after_last_check (vvp exits 1),
             test_logic_equiv_chk_lines_garbled, test_logic_equiv_ngspice_data_garbled
    kept     test_logic_equiv_model_x_stays_unchecked (an x the model printed: not checked)
- the Monte Carlo's measurement reader (kitedge.checks.razor_mc._parse and _session, also
  read by razor_bank, razor_seu, charz.window), fed ngspice's text (no Monte Carlo runs):
    removed  test_mc_reader_output_removed, test_mc_session_ngspice_failed
    garbled  test_mc_reader_garbled (each way a line can be wrong)
    kept     test_mc_reader_failed_event_is_none (a `meas ... when` that never happened)
- the Liberty readers: kitedge.checks.kit_compare.read_lib / table_at, kitedge.checks.resim
  lib_text / pulse_window (kitedge.views.liberty.read_table), and OpenSTA's read_liberty
  (kitedge.views.liberty.opensta_read, the judge tests/test_liberty.py uses), on copies of
  lib/kitedge_tt_025C_1v80.lib:
    removed  test_kit_compare_liberty_removed, test_resim_liberty_removed,
             test_opensta_liberty_removed
    garbled  test_kit_compare_liberty_garbled, test_resim_liberty_garbled,
             test_opensta_liberty_garbled
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from kitedge.charz.spec import LibertyError
from kitedge.checks import kit_compare as kc
from kitedge.checks import logic_equiv as le
from kitedge.checks import razor_mc as R
from kitedge.checks import resim
from kitedge.tools import REPO, ToolError
from kitedge.views import liberty as L

CASES = REPO / "tests" / "cases" / "cannot_run"
INV = REPO / "schematics" / "INV_X1.spice"
TT = "tt_025C_1v80"
LIB = REPO / "lib" / f"kitedge_{TT}.lib"


# ------------------------------------------------------------------ logic_equiv

def test_logic_equiv_netlist_removed(tmp_path):
    with pytest.raises(ToolError, match=r"netlist .*gone\.spice missing"):
        le.compare("INV_X1", tmp_path / "gone.spice", corner="tt", workdir=tmp_path / "w")


def test_logic_equiv_model_removed(tmp_path):
    with pytest.raises(ToolError, match=r"Verilog model .*gone\.v of INV_X1 missing"):
        le.compare("INV_X1", INV, corner="tt", workdir=tmp_path / "w", model=tmp_path / "gone.v")


def test_logic_equiv_model_stops_after_first_check(tmp_path):
    """The model ends Icarus's run after the first check time: the two times it never
    printed are an error (they used to be 'x', unchecked, and the result passed with 1 of 3)."""
    with pytest.raises(ToolError, match=r"printed 1 of 3 check times; none for index 1, 2"):
        le.compare("INV_X1", INV, corner="tt", workdir=tmp_path / "w",
                   model=CASES / "INV_X1_finish_early.v")


def test_logic_equiv_model_fails_after_last_check(tmp_path):
    """Every check time printed, then $fatal: vvp's exit status 1 is an error."""
    with pytest.raises(ToolError, match=r"vvp exit status 1 .*INV_X1_fatal_at_end\.v"):
        le.compare("INV_X1", INV, corner="tt", workdir=tmp_path / "w",
                   model=CASES / "INV_X1_fatal_at_end.v")


@pytest.mark.parametrize("text,msg", [
    ("CHK 0 1\nCHK 1 0\n", r"printed 2 of 3 check times; none for index 2"),
    ("CHK 0 1\nCHK 1 0\nCHK 1 0\nCHK 2 1\n", r"line 3 'CHK 1 0': check 1 printed twice"),
    ("CHK 0 1\nCHK 1 2\nCHK 2 1\n", r"line 2 'CHK 1 2': Y = '2' is not 0, 1, x or z"),
    ("CHK 0 1\nCHK 1\nCHK 2 1\n", r"line 2 'CHK 1' is not 'CHK <index> <Y>'"),
    ("CHK 0 1\nCHK 1 0\nCHK 3 1\n", r"line 3 'CHK 3 1': check index 3, only 3 check times"),
    ("", r"printed 0 of 3 check times"),
], ids=["missing_time", "twice", "bad_value", "short_line", "index_past_end", "no_output"])
def test_logic_equiv_chk_lines_garbled(text, msg):
    with pytest.raises(ToolError, match=msg):
        le.read_chk(text, ["Y"], 3, "vvp in test")


def test_logic_equiv_model_x_stays_unchecked():
    """A flip-flop's model answers x before its first clock edge: printed by the model, that
    time stays unchecked (not an error, not a pass of its own)."""
    got = le.read_chk("CHK 0 x\nCHK 1 0\nCHK 2 1\n", ["Q"], 3, "vvp in test")
    assert got == {"Q": ["x", "0", "1"]}
    checks = [le.Check(t, "Q", e, 0.0, "0") for t, e in zip((1.9, 3.9, 5.9), got["Q"])]
    assert [c.checked for c in checks] == [False, True, True]


def test_logic_equiv_ngspice_data_removed(tmp_path):
    with pytest.raises(ToolError, match=r"ngspice wrote no data file .*out\.txt"):
        le.read_wrdata(tmp_path / "out.txt", ["Y"], [1.9])


GOOD = ["0.00000000e+00  1.79999999e+00", "2.00000000e-09  1.00000000e-03",
        "4.00000000e-09  1.79999999e+00", "6.00000000e-09  1.00000000e-03"]


@pytest.mark.parametrize("lines,msg", [
    (GOOD[:2], r"the transient spans 0 to 2 ns, not the check time\(s\) 3.9, 5.9 ns \(2 of 3"),
    (GOOD[:2] + ["4.0000000x-09  1.79999999e+00"] + GOOD[3:], r"out\.txt:3: not a line of numbers"),
    (GOOD[:2] + ["4.00000000e-09"] + GOOD[3:], r"out\.txt:3: expected the time and 1 finite"),
    (GOOD[:2] + ["4.00000000e-09  nan"] + GOOD[3:], r"out\.txt:3: expected the time and 1 finite"),
    (GOOD[:2] + ["1.00000000e-09  1.8"] + GOOD[3:], r"out\.txt:3: time 1 ns goes back"),
    ([], r"ngspice wrote no data into .*out\.txt"),
], ids=["stops_early", "bad_number", "short_line", "nan", "time_back", "empty"])
def test_logic_equiv_ngspice_data_garbled(tmp_path, lines, msg):
    (tmp_path / "out.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ToolError, match=msg):
        le.read_wrdata(tmp_path / "out.txt", ["Y"], [1.9, 3.9, 5.9])
    (tmp_path / "out.txt").write_text("\n".join(GOOD) + "\n")       # the same file whole reads
    v = le.read_wrdata(tmp_path / "out.txt", ["Y"], [1.9, 3.9, 5.9])["Y"]
    assert v[1] > 1.7 and v[0] < 0.2 and v[2] < 0.2


# ------------------------------------------------------------------ razor_mc measurements

NAMES = ["clk_r", "dcr_r", "eo1", "dnb0_r"]
SEEDS = range(1, 3)


def _sample(seed: int, dcr: str = "5.41781E-09", eo1: str = "-0.000172329") -> str:
    """One sample as ngspice prints it (the @R line of a razor_mc deck, cut to four names)."""
    return (f"\nNo. of Data Rows : 1391\nclk_r               =  4.592200e-09\n"
            f"@R {seed} clk_r=4.5922E-09 dcr_r={dcr} eo1={eo1} dnb0_r=1.9884E-08\n")


# ngspice's words for a `meas` whose event never came: on standard output before the
# sample's @R line, and its variable then echoes empty (ngspice-45, measured)
FAILED_WHEN = " meas tran dcr_r when v(xff.dc)=0.9000 rise=1 td=4.2000n failed!\n"
FAILED_AT = " meas tran eo1 find v(errout) at=60.0000n failed!\n"


def test_mc_reader_failed_event_is_none():
    text = _sample(1) + FAILED_WHEN + _sample(2, dcr="") + "\nError: &dcr_r: no such variable.\n"
    got = R._parse(text, NAMES, SEEDS)
    assert [s.seed for s in got] == [1, 2]
    assert got[0].v["dcr_r"] == pytest.approx(5.41781e-9)
    assert got[1].v["dcr_r"] is None and got[1].v["eo1"] == pytest.approx(-0.000172329)


def test_mc_reader_output_removed():
    with pytest.raises(R.MeasureError, match=r"0 of 2 samples .*seed\(s\) 1, 2"):
        R._parse("", NAMES, SEEDS)


@pytest.mark.parametrize("text,msg", [
    (_sample(1) + _sample(2, dcr="5.4x781E-09"), r"line \d+: seed 2 dcr_r='5.4x781E-09' is not a number"),
    (_sample(1) + _sample(2).replace("eo1=", "eo9="), r"line \d+: 'eo9=-0.000172329' is not one of the measurements"),
    (_sample(1) + _sample(2).replace(" eo1=-0.000172329", ""), r"seed 2: 1 measurement\(s\) never echoed, e.g. eo1"),
    (_sample(1) + _sample(1, dcr="5.5E-09") + _sample(2), r"line \d+: seed 1 dcr_r='5.5E-09', given before as 5.41781e-09"),
    (_sample(1) + _sample(2) + _sample(1), r"line \d+: seed 1 again after other seeds"),
    (_sample(1) + _sample(3), r"line \d+: seed 3 outside the seeds asked for \(1..2\)"),
    (_sample(1), r"1 of 2 samples .*no '@R' line for seed\(s\) 2"),
    (_sample(1) + _sample(2, dcr=""), r"seed 2 dcr_r has no value and ngspice reported no failed event"),
    (_sample(1) + FAILED_AT + _sample(2, eo1=""), r"seed 2 eo1 has no value and ngspice reported no failed event"),
    (_sample(1) + _sample(2) + "\nError: measure  dcr_r  when(WHEN) : no such vector as 'v(xff.dcx)'\n",
     r"line \d+: .*no such vector as 'v\(xff.dcx\)'.*a probe that names no node"),
    (_sample(1) + "@R x clk_r=1\n" + _sample(2), r"line \d+: '@R x clk_r=1': no seed after '@R'"),
], ids=["bad_number", "name_not_asked", "name_missing", "duplicate_contradicts", "seed_again",
        "seed_outside", "fewer_samples", "empty_without_failure", "find_at_failed",
        "no_such_vector", "no_seed"])
def test_mc_reader_garbled(text, msg):
    with pytest.raises(R.MeasureError, match=msg):
        R._parse(text, NAMES, SEEDS)


def test_mc_session_ngspice_failed(tmp_path, monkeypatch):
    """_session reads the exit status before the lines: an ngspice that exits 1 after
    printing every sample is an error; one that printed a sample short names its log."""
    outputs = iter([(1, _sample(1) + _sample(2), 0.1), (0, _sample(1), 0.1)])

    def fake(work, name, text, once=False):
        R.CPU_SECONDS[str(work)] = 0.1
        return next(outputs)
    monkeypatch.setattr(R, "run_ngspice", fake)
    with pytest.raises(ToolError, match=r"ngspice MC t: exit status 1, see .*ngspice\.log"):
        R._session(tmp_path, "", NAMES, 2, "MC t")
    with pytest.raises(R.MeasureError, match=r"ngspice MC t \(.*ngspice\.log\): 1 of 2 samples"):
        R._session(tmp_path, "", NAMES, 2, "MC t")


# ------------------------------------------------------------------ Liberty

def _garbled(tmp_path: Path, how: str) -> Path:
    """A copy of the tt Liberty damaged one way, under tmp_path/lib/ with its own name."""
    text = LIB.read_text()
    c = text.index('cell ("kitedge_DCGEN")')
    t = re.compile(r"\bcell_fall\s*\(").search(text, c).start()   # DCGEN's CLK->DC pulse start
    if how == "truncated":                  # halfway, at the end of a line
        text = text[:text.rindex("\n", 0, len(text) // 2) + 1]
    elif how == "brace_removed":            # the '}' closing DCGEN's cell_fall table
        i = text.index("}", t)
        text = text[:i] + text[i + 1:]
    elif how == "short_row":                # a value dropped from DCGEN's cell_fall table
        m = re.compile(r'values\s*\(\s*\\?\s*"([^",]*),').search(text, t)
        text = text[:m.start(1)] + text[m.end():]
    elif how == "bad_number":
        m = re.compile(r'values\s*\(\s*\\?\s*"(\d)\.').search(text, t)
        text = text[:m.end() - 1] + "x" + text[m.end():]
    else:
        raise ValueError(how)
    p = tmp_path / "lib" / LIB.name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


HOW = ["truncated", "brace_removed", "short_row", "bad_number"]


def test_kit_compare_liberty_removed(tmp_path):
    with pytest.raises(LibertyError, match=r"Liberty file .*gone\.lib missing"):
        kc.read_lib(tmp_path / "gone.lib", ["kitedge_INV_X1"])
    with pytest.raises(LibertyError, match=r"no cell kitedge_NOSUCH"):
        kc.read_lib(LIB, ["kitedge_INV_X1", "kitedge_NOSUCH"])


@pytest.mark.parametrize("how,msg", [
    ("truncated", r"group\(s\) left open at the end"),
    ("brace_removed", r"group\(s\) left open at the end"),
    ("short_row", r"kitedge_DCGEN CLK->DC cell_fall\(.*\): values 5 x \[4, 5\] do not fill index_1 \(5\) x index_2 \(5\)"),
    ("bad_number", r"kitedge_DCGEN CLK->DC cell_fall\(.*\) values: '\d?x\d+' is not a number"),
], ids=HOW)
def test_kit_compare_liberty_garbled(tmp_path, how, msg):
    p = _garbled(tmp_path, how)
    with pytest.raises(LibertyError, match=msg):
        lib = kc.read_lib(p, ["kitedge_INV_X1", "kitedge_DCGEN"])
        kc.arc_figures(lib, "kitedge_DCGEN", "CLK", "DC")
    good = kc.read_lib(LIB, ["kitedge_DCGEN"])                   # the file itself reads
    assert kc.arc_figures(good, "kitedge_DCGEN", "CLK", "DC")["cell_fall"] > 0


def test_resim_liberty_removed(tmp_path):
    with pytest.raises(LibertyError, match=rf"Liberty file .*{TT}\.lib missing"):
        resim.lib_text(TT, tmp_path)


@pytest.mark.parametrize("how,msg", [
    ("truncated", r"group\(s\) left open at the end"),
    ("brace_removed", r"group\(s\) left open at the end"),
    ("short_row", r"kitedge_DCGEN/DC cell_fall related CLK rising_edge: 24 values do not fill index_1 \(5\) x index_2 \(5\)"),
    ("bad_number", r"kitedge_DCGEN/DC cell_fall related CLK rising_edge values: '\d?x\d+' is not a number"),
], ids=HOW)
def test_resim_liberty_garbled(tmp_path, how, msg):
    p = _garbled(tmp_path, how)
    with pytest.raises(LibertyError, match=msg):
        resim.pulse_window("DCGEN", resim.lib_text(TT, p.parent), 0.06, 0.005)
    start, end, _ = resim.pulse_window("DCGEN", resim.lib_text(TT), 0.06, 0.005)
    assert 0 < start < end


READ_TCL = REPO / "tests" / "cases" / "liberty" / "read_liberty.tcl"


def test_opensta_liberty_removed(tmp_path):
    with pytest.raises(LibertyError, match=r"Liberty file .*gone\.lib missing"):
        L.opensta_read(tmp_path / "gone.lib", READ_TCL)


@pytest.mark.parametrize("how,msg", [
    ("truncated", r"sta exit status 1:\n.*syntax error"),
    ("brace_removed", r"sta exit status 1:\n(.|\n)*syntax error"),
    # OpenSTA warns of these and exits 0: the warning alone fails the read
    ("short_row", r"1 Error/Warning line\(s\):\n.*row has 4 columns but axis has 5"),
    ("bad_number", r"Error/Warning line\(s\):\n.*is not a float"),
], ids=HOW)
def test_opensta_liberty_garbled(tmp_path, how, msg):
    p = _garbled(tmp_path, how)
    with pytest.raises(LibertyError, match=msg):
        L.opensta_read(p, READ_TCL)


def test_liberty_table_there_twice_fails():
    """A timing table present twice under the same pin, related pin and timing type (a
    copy of DCGEN's CLK -> DC timing group pasted beside it): which one would be read? An
    error."""
    text = LIB.read_text()
    cell = L._one(text, "cell", "kitedge_DCGEN", "DCGEN")
    (_, arc), = L._blocks(L._one(cell, "pin", "DC", "DCGEN/DC"), "timing")
    start = text.index(arc)
    head, end = text.rfind("timing", 0, start), start + len(arc) + 1     # through its '}'
    twice = text[:end] + "\n" + text[head:end] + text[end:]
    assert L.read_table(text, "DCGEN", "DC", "CLK", "cell_fall", "rising_edge")
    with pytest.raises(LibertyError, match="2 such tables"):
        L.read_table(twice, "DCGEN", "DC", "CLK", "cell_fall", "rising_edge")
