"""One thread per ngspice run, in every bench family (issue 17, item 2).

ngspice-45 ignores OMP_NUM_THREADS and runs 2 OpenMP threads unless the deck or
`.spiceinit` says `set num_threads=1`. Every launch goes through kitedge/spice.py, which
writes that line and reads the process's thread count from /proc/<pid>/stat while it runs
(the peak is in spice.RUNS[<run folder>]). Here the smallest real bench of each family
runs (models loaded, transistors simulated) and its peak must be 1:

  characterization session   charz.ngspice.Session + comb.arc_tables, one point (pipe)
  razor_mc.run_ngspice       razor_mc.fo4, the FO4 bench of the MC, vsweep, bank and SEU
                             checks (they all launch through run_ngspice)
  extracted vs Verilog       logic_equiv.compare, INV_X1
  tie check                  signoff.tie_level, TIEHI (Magic extraction, an operating point)
  kit comparison             kit_compare.bench (pipe session) and off_currents (batch)

The damaged cases: the same kind of run launched without `set num_threads=1` (batch and
pipe) must read 2 threads, and fail the check the families pass; a module launching
ngspice itself must be flagged by the static scan.
"""
from __future__ import annotations

import ast
import re
from pathlib import Path

import pytest

from kitedge import spice
from kitedge.tools import REPO, pdk_file

SCH = REPO / "schematics"
CASES = REPO / "tests" / "cases" / "ngspice_threads"
TT = "tt_025C_1v80"


def run_of(work: Path) -> spice.Run:
    return spice.RUNS[str(Path(work).resolve())]


def one_thread(run: spice.Run) -> None:
    """The check every family passes: ended normally, was read while it ran, one thread,
    and its folder's .spiceinit says so."""
    assert run.returncode == 0, run.describe()
    assert run.polls >= 2, f"{run.describe()}: thread count read {run.polls} times"
    assert run.peak_threads == 1, f"{run.describe()}: peak {run.peak_threads} threads (from /proc)"
    assert "set num_threads=1" in (run.work / ".spiceinit").read_text().splitlines()


# ------------------------------------------------------------------ the families
def test_charz_session(tmp_path):
    from kitedge.charz import comb
    from kitedge.charz.ngspice import Session
    from kitedge.charz.spec import CELLS, conditions
    from kitedge.checks.extracted import subckt_ports
    c = CELLS["INV_X1"]
    sp = SCH / "INV_X1.spice"
    model, temp, vdd = conditions(TT)
    with Session(tmp_path, sp, "kitedge_INV_X1", subckt_ports(sp, "kitedge_INV_X1"), c.inputs,
                 list(c.outputs), model, temp, vdd) as s:
        a = comb.arc_tables(s, c, "A", "Y", slews=[0.1], loads=[0.005])
        live = s.peak_threads
    assert a["tables"]["cell_rise"][0][0] > 0 and a["tables"]["cell_fall"][0][0] > 0
    assert live == 1
    one_thread(run_of(tmp_path))


def test_razor_mc_run_ngspice(tmp_path):
    from kitedge.checks import razor_mc as R
    fo4 = R.fo4(SCH / "INV_X1.spice", R.TT, tmp_path / "fo4")
    assert 0 < fo4 < 1                          # ns
    one_thread(run_of(tmp_path / "fo4"))
    assert R.CPU_SECONDS[str(tmp_path / "fo4")] == run_of(tmp_path / "fo4").cpu_s


def test_logic_equiv(tmp_path):
    from kitedge.checks import logic_equiv as le
    r = le.compare("INV_X1", SCH / "INV_X1.spice", corner="tt", workdir=tmp_path / "le")
    assert r.passed, r.summary()
    one_thread(run_of(tmp_path / "le"))


def test_signoff_tie(tmp_path, monkeypatch):
    from kitedge.checks import signoff
    monkeypatch.setattr(signoff, "OUT", tmp_path)        # a folder no other test writes
    v = signoff.tie_level("TIEHI", TT)
    assert v > 0.9 * 1.8
    one_thread(run_of(signoff.work("TIEHI", f"tie_{TT}")))


def test_kit_compare_sessions(tmp_path):
    from kitedge.checks import kit_compare as kc
    net = kc.wrap("INV_X2", SCH / "INV_X2.spice", "kitedge_INV_X2", {}, tmp_path / "ours.spice")
    b = kc.bench("INV_X2", net, TT, tmp_path / "bench")
    assert b["arc"]["cell_rise"] > 0 and b["leak_avg"] > 0
    one_thread(run_of(tmp_path / "bench"))
    off = kc.off_currents({("sky130_fd_pr__nfet_01v8", 0.65, 0.15)}, TT, tmp_path / "off")
    assert list(off.values())[0] > 0
    one_thread(run_of(tmp_path / "off"))


# ------------------------------------------------------------------ damaged: two threads
def _deck(control: str) -> str:
    return (CASES / "inv_tran.sp").read_text().format(
        lib=pdk_file("libs.tech/combined/sky130.lib.spice"), control=control)


def test_damaged_batch_without_one_thread_reads_two(tmp_path):
    run = spice.batch(tmp_path, "inv.sp", _deck(".control\ntran 1p 20n\n.endc"), threads=None)
    assert "num_threads" not in (tmp_path / ".spiceinit").read_text()
    assert run.returncode == 0, run.describe()
    assert run.peak_threads == 2
    with pytest.raises(AssertionError, match="peak 2 threads"):
        one_thread(run)


def test_damaged_pipe_without_one_thread_reads_two(tmp_path):
    (tmp_path / "inv.sp").write_text(_deck(""))
    p = spice.Pipe(tmp_path, "inv.sp", threads=None)
    p.stdin.write("tran 1p 20n\necho @@END@@\n")
    p.stdin.flush()
    for line in p.stdout:
        if line.strip() == "@@END@@":
            break
    live = p.peak_threads
    run = p.close()
    assert live == 2 and run.peak_threads == 2, run.describe()
    with pytest.raises(AssertionError, match="peak 2 threads"):
        one_thread(run)


def test_a_killed_run_is_reported(tmp_path):
    """A dead ngspice raises naming the deck, the folder and the signal (the deck kills
    its own process: no clock involved)."""
    deck = (f"* kills itself\nV1 a 0 1\nR1 a 0 1k\n.control\nshell sh {CASES / 'kill_own_ngspice.sh'}\n"
            "op\n.endc\n.end\n")
    with pytest.raises(spice.SpiceDied, match=r"killed by signal 9 \(SIGKILL\) on deck inv\.sp in "
                       + re.escape(str(tmp_path.resolve()))):
        spice.batch(tmp_path, "inv.sp", deck)


# ------------------------------------------------------------------ static: one launcher
FORBIDDEN = [
    (re.compile(r"""tool\(\s*["']ngspice["']"""), 'tool("ngspice")'),
    (re.compile(r"""which\(\s*["']ngspice["']"""), 'which("ngspice")'),
    (re.compile(r"""\[\s*["'](?:\S*/)?ngspice["']"""), "a command list starting with ngspice"),
    (re.compile(r"spinit", re.I), "the kit's spinit"),
    (re.compile(r"\.spiceinit"), ".spiceinit"),
    (re.compile(r"num_threads"), "num_threads"),
    (re.compile(r"threads\s*=\s*None"), "a launch without one thread"),
]


def scan_launches(path: Path) -> list[str]:
    out = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        for rx, what in FORBIDDEN:
            if rx.search(line):
                out.append(f"{path.relative_to(REPO)}:{n}: {what}")
    return out


def test_every_launch_goes_through_kitedge_spice():
    files = [p for p in sorted((REPO / "kitedge").rglob("*")) if p.is_file()
             and p.suffix in (".py", ".tcl", ".mk", ".sh") and p != REPO / "kitedge" / "spice.py"]
    files.append(REPO / "Makefile")
    assert len(files) > 50
    found = [f for p in files for f in scan_launches(p)]
    assert not found, "ngspice launched or configured outside kitedge/spice.py:\n" + "\n".join(found)


def test_static_scan_flags_an_own_launch():
    case = CASES / "own_launch.py"
    flagged = {int(f.split(":")[1]) for f in scan_launches(case)}
    marked = {n for n, line in enumerate(case.read_text().splitlines(), 1) if line.endswith("# FLAG")}
    assert marked and flagged >= marked


def _kitedge_imports(path) -> set[str]:
    """The kitedge modules a file imports (relative imports by their last name)."""
    tree = ast.parse(path.read_text())
    ours = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.ImportFrom) and n.level:
            ours |= {n.module} if n.module else {a.name for a in n.names}
        elif isinstance(n, ast.ImportFrom) and (n.module or "").startswith("kitedge"):
            ours.add(n.module)
        elif isinstance(n, ast.Import):
            ours |= {a.name for a in n.names if a.name.startswith("kitedge")}
    return ours


def test_spice_module_imports_only_tools():
    """kitedge/spice.py stands below every bench: it imports only the tool finder and the slots
    and shared store (kitedge/share.py, issue 34), which import only the tool finder."""
    assert _kitedge_imports(REPO / "kitedge" / "spice.py") == {"tools", "share"}
    assert _kitedge_imports(REPO / "kitedge" / "share.py") == {"tools"}
