"""Liberty views lib/kitedge_<corner>.lib: they parse (OpenSTA), carry every cell with the
required groups, delays grow with load, and one arc per cell re-simulated now (on the
same extracted / schematic netlist) lands within 10 % of the committed table value.
A copy with one delay halved must be caught by that same check. Razor II cells
(RZ2DFF, RZ2DFFS, DCGEN, ERRSYNC): their groups and arcs, the window hold against the
contract, and an OpenSTA run timing DCGEN -> RZ2DFFS -> ERRSYNC and the window hold.
"""
from __future__ import annotations

import math
import os
import sys
import re
import subprocess
from pathlib import Path

import pytest

from kitedge.charz.spec import CELLS, CORNERS, SLEWS
from kitedge.tools import tool
from kitedge.views import liberty as L

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "liberty"
TOL = 0.10
# the re-simulated point: slew index, load index (INV_X1: 0.05 ns, 5 fF)
PT = (1, 2)
SIM_CELLS = [c for c, s in CELLS.items() if s.kind in ("comb", "latch", "ff", "razor", "pulse")]
RAZOR = ["RZ2DFF", "RZ2DFFS", "DCGEN", "ERRSYNC"]


def text(corner: str) -> str:
    return L.lib_path(corner).read_text()


def committed_point(t: str, cell: str, key: str) -> tuple[float, float, float]:
    c = CELLS[cell]
    if c.kind == "comb":
        pin, rel, tt = next(iter(c.outputs)), c.inputs[0], "combinational"
    elif c.kind == "pulse":
        pin, rel, tt = next(iter(c.outputs)), c.clock, "rising_edge"
    else:
        pin, rel = c.q, c.clock
        tt = "rising_edge" if c.clock_active_high else "falling_edge"
    i1, i2, rows = L.read_table(t, cell, pin, rel, key, tt)
    return i1[PT[0]], i2[PT[1]], rows[PT[0]][PT[1]]


def within(committed: float, sim: float) -> bool:
    return abs(sim - committed) <= TOL * abs(committed)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads(corner, tmp_path):
    sta = tool("sta")   # a missing tool is an error, never a skip (shortfall list: tests/conftest.py)
    cp = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(CASES / "read_liberty.tcl")],
                        env={**os.environ, "LIB": str(L.lib_path(corner))},
                        capture_output=True, text=True, timeout=120)
    out = cp.stdout + cp.stderr
    assert "KITEDGE_LIB_READ_OK" in out, out[-2000:]
    assert not re.search(r"\b(Error|Warning)\b", out), out[-2000:]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_cells_and_groups(corner):
    t = text(corner)
    cells = dict(L._blocks(t, "cell"))
    assert set(cells) == {f"kitedge_{c}" for c in CELLS}
    for name, c in CELLS.items():
        b = cells[f"kitedge_{name}"]
        assert float(re.search(r"area : ([\d.]+);", b).group(1)) > 0
        assert 'pg_pin ("VPWR")' in b and 'pg_pin ("VGND")' in b
        pins = dict(L._blocks(b, "pin"))
        if c.kind == "phys":
            assert not pins, name
            continue
        assert "cell_leakage_power" in b
        for o, fn in c.outputs.items():
            if fn:
                assert f'function : "{fn}"' in pins[o]
            else:   # Razor ERR / DCGEN DC: no Boolean function
                assert not re.search(r"^\s*function :", pins[o], re.M), (name, o)
        if c.kind == "comb":
            assert pins[next(iter(c.outputs))].count("timing ()") == len(c.inputs)
            assert "internal_power ()" in pins[next(iter(c.outputs))]
        if c.kind in ("latch", "ff", "razor"):
            grp = "latch" if c.kind == "latch" else "ff"
            assert re.search(rf"\b{grp} \(\"IQ\", \"IQN\"\)", b)
            if grp == "ff":
                assert f'next_state : "{c.data}";' in b and f'clocked_on : "{c.clock}";' in b
            edge = "rising" if (c.kind != "latch" or not c.clock_active_high) else "falling"
            for k in ("setup", "hold"):
                assert f'timing_type : "{k}_{edge}"' in pins[c.data], (name, k)
            assert 'clock : "true"' in pins[c.clock]
        if c.kind == "razor":
            err = pins[c.err]
            assert re.search(rf'related_pin : "{c.data}";\s*timing_sense : "non_unate";\s*'
                             r'timing_type : "combinational";', err), name
            clr = c.dc or c.clock
            assert f'related_pin : "{clr}"' in err and "cell_fall" in err, name
            if c.dc:
                assert "capacitance" in pins[c.dc]
        if c.kind == "pulse":
            o = pins[next(iter(c.outputs))]
            assert 'timing_type : "rising_edge"' in o and 'timing_sense : "non_unate"' in o
            assert "internal_power ()" in o and 'clock : "true"' in pins[c.clock]
    assert 'function : "1"' in cells["kitedge_TIEHI"]
    assert 'function : "0"' in cells["kitedge_TIELO"]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_leakage_sane(corner):
    """Leakage is positive for every cell with an off device between the rails (the tie
    cells have none: 0, never negative), every state of a cell is within 10x of its
    average (a bistable loop caught on its metastable point draws uA: LATCHN at ss once
    read 5292 nW), and the flops/latches agree within 10x at each corner."""
    cells = dict(L._blocks(text(corner), "cell"))
    seq = {}
    for name, c in CELLS.items():
        if c.kind == "phys":
            continue
        b = cells[f"kitedge_{name}"]
        avg = float(re.search(r"cell_leakage_power : ([-+\d.eE]+);", b).group(1))
        states = [float(v) for v in re.findall(r"leakage_power \(\) \{\s*value : ([-+\d.eE]+);", b)]
        if c.kind == "tie":
            assert avg >= 0 and all(v >= 0 for v in states), (name, avg, states)
            continue
        assert avg > 0 and states and all(v > 0 for v in states), (name, avg, states)
        assert max(states) <= 10 * avg, (name, avg, states)
        if c.kind in ("latch", "ff"):
            seq[name] = avg
    assert len(seq) >= 3 and max(seq.values()) <= 10 * min(seq.values()), seq


@pytest.mark.parametrize("corner", list(CORNERS))
def test_delay_grows_with_load(corner):
    t = text(corner)
    for cell in SIM_CELLS:
        c = CELLS[cell]
        ALL = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
        if c.kind == "comb":
            arcs = [(next(iter(c.outputs)), p, "combinational", ALL) for p in c.inputs]
        elif c.kind == "pulse":
            arcs = [(next(iter(c.outputs)), c.clock, "rising_edge", ALL)]
        else:
            arcs = [(c.q, c.clock, "rising_edge" if c.clock_active_high else "falling_edge", ALL)]
        if c.kind == "razor":
            arcs += [(c.err, c.data, "combinational", ("cell_rise", "rise_transition")),
                     (c.err, c.dc or c.clock, "combinational" if c.dc else "rising_edge",
                      ("cell_fall", "fall_transition"))]
        for pin, rel, tt, keys in arcs:
            for key in keys:
                _, _, rows = L.read_table(t, cell, pin, rel, key, tt)
                for r in rows:
                    assert all(b > a for a, b in zip(r, r[1:])), (cell, rel, key, r)


@pytest.fixture(scope="module")
def resim_tt():
    """Re-simulated point per cell at tt (one ngspice session per cell)."""
    from concurrent.futures import ProcessPoolExecutor
    corner = "tt_025C_1v80"
    t = text(corner)
    pts = {c: committed_point(t, c, "cell_rise")[:2] for c in SIM_CELLS}
    with ProcessPoolExecutor(2) as ex:
        futs = {c: ex.submit(L.resim, c, corner, *pts[c]) for c in SIM_CELLS}
        return {c: f.result() for c, f in futs.items()}


@pytest.mark.parametrize("cell", SIM_CELLS)
def test_resimulated_arc_within_10pct(cell, resim_tt):
    t = text("tt_025C_1v80")
    for key in ("cell_rise", "cell_fall"):
        _, _, v = committed_point(t, cell, key)
        assert within(v, resim_tt[cell][key]), (cell, key, v, resim_tt[cell][key])


def test_damaged_copy_is_caught(resim_tt, tmp_path):
    """Halve INV_X1 A->Y cell_rise at the checked point in a copy: the 10 % check fails."""
    t = text("tt_025C_1v80")
    _, _, v = committed_point(t, "INV_X1", "cell_rise")
    body = next(b for a, b in L._blocks(t, "cell") if a == "kitedge_INV_X1")
    tab = next(b for _, b in L._blocks(body, "cell_rise"))
    rows = re.search(r"values\((.*?)\);", tab, re.S).group(1)
    quoted = re.findall(r'"[^"]*"', rows)          # one quoted string per slew row
    nums = quoted[PT[0]].strip('"').split(", ")
    nums[PT[1]] = f"{float(nums[PT[1]]) / 2:.6g}"
    bad_rows = rows.replace(quoted[PT[0]], '"' + ", ".join(nums) + '"', 1)
    bad_tab = tab.replace(rows, bad_rows)
    bad = t.replace(body, body.replace(tab, bad_tab))
    assert bad != t
    p = tmp_path / "damaged.lib"
    p.write_text(bad)
    _, _, dv = committed_point(p.read_text(), "INV_X1", "cell_rise")
    assert dv == pytest.approx(v / 2, rel=1e-5)
    assert within(v, resim_tt["INV_X1"]["cell_rise"])
    assert not within(dv, resim_tt["INV_X1"]["cell_rise"])


@pytest.mark.parametrize("corner", list(CORNERS))
def test_razor_contract(corner):
    """Razor II figures against the timing contract (reports/razor_mc.md): the window hold
    of RZ2DFF/RZ2DFFS is past 70 % of the CLK high time used for it (the window closes at
    CLK falling) and below it plus 0.3 ns; the DCGEN pulse (DC rise - DC fall at 5 fF)
    is at least 0.2 ns and ends before CLK falls; ERRSYNC's hold is a flip-flop's (small)."""
    from kitedge.charz.spec import RZ_HIGH
    t = text(corner)
    for cell in ("RZ2DFF", "RZ2DFFS"):
        for d in ("rise", "fall"):
            _, _, rows = L.read_table(t, cell, "D", "CLK", f"{d}_constraint", "hold_rising")
            for v in sum(rows, []):
                assert 0.7 * RZ_HIGH < v < RZ_HIGH + 0.3, (cell, d, v)
    _, _, fall = L.read_table(t, "DCGEN", "DC", "CLK", "cell_fall", "rising_edge")
    _, _, rise = L.read_table(t, "DCGEN", "DC", "CLK", "cell_rise", "rising_edge")
    # a pulse, and it ends (the window opens) before CLK falls at the characterization clock
    w = rise[1][2] - fall[1][2]
    assert 0.2 < w and rise[1][2] < RZ_HIGH, (w, rise[1][2])
    for d in ("rise", "fall"):
        _, _, rows = L.read_table(t, "ERRSYNC", "ERR_IN", "CLK", f"{d}_constraint", "hold_rising")
        assert all(abs(v) < 0.3 for v in sum(rows, [])), rows


def test_opensta_razor_paths(tmp_path):
    """OpenSTA times a DCGEN -> RZ2DFFS -> ERRSYNC netlist: CLK->DC arrives from the clock's
    rising edge, DC->ERR and the ERRSYNC setup are checked, and the RZ2DFF window hold
    shows up as a hold check on the rising edge."""
    sta = tool("sta")   # a missing tool is an error, never a skip (shortfall list: tests/conftest.py)
    cp = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(CASES / "razor_sta.tcl")],
                        env={**os.environ, "LIB": str(L.lib_path("tt_025C_1v80")),
                             "NETLIST": str(CASES / "razor_sta.v")},
                        capture_output=True, text=True, timeout=120, cwd=tmp_path)
    out = cp.stdout + cp.stderr
    assert "KITEDGE_RAZOR_STA_OK" in out, out[-3000:]
    assert not re.search(r"\b(Error)\b", out), out[-3000:]
    assert "dcg/DC (kitedge_DCGEN)" in out and "rzs/ERR (kitedge_RZ2DFFS)" in out, out[-3000:]
    # the window hold: a library hold time of about the CLK high time on rz/D
    holds = [float(x) for x in re.findall(r"([-\d.]+)\s+[-\d.]+\s+library hold time", out)]
    assert holds and all(0.8 < h < 1.6 for h in holds), (holds, out[-3000:])


# ------------------------------------------------------- committed == regenerated
NUM = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")


def same_number(x: str, y: str) -> bool:
    """Equal as printed (%.6g), allowing one unit of the sixth significant digit: a
    regeneration reproduces every figure to that digit, but a few leakage values (from a
    held-state transient) land on the other side of a rounding edge (0.402318 vs 0.402319)."""
    a, b = float(x), float(y)
    if a == b:
        return True
    ulp = 10 ** (math.floor(math.log10(max(abs(a), abs(b)))) - 5)
    return abs(a - b) <= ulp * 1.0001


def lib_diff(a: str, b: str) -> list[str]:
    """Cells (and the first differing line of each) where two .lib texts differ: the text
    around the numbers must be identical, the numbers equal as same_number() says."""
    cell, out = "(header)", {}
    for la, lb in zip(a.splitlines(), b.splitlines()):
        m = re.match(r'\s*cell \("([^"]+)"\)', la)
        if m:
            cell = m.group(1)
        na, nb = NUM.findall(la), NUM.findall(lb)
        same = (NUM.sub("#", la) == NUM.sub("#", lb) and len(na) == len(nb)
                and all(same_number(x, y) for x, y in zip(na, nb)))
        if not same and cell not in out:
            out[cell] = f"{cell}: committed {la.strip()!r} vs regenerated {lb.strip()!r}"
    if len(a.splitlines()) != len(b.splitlines()):
        out.setdefault("(length)", "line counts differ")
    return list(out.values())


def test_same_number_resolution():
    assert same_number("0.402318", "0.402319") and same_number("1.5", "1.5")
    assert not same_number("0.402318", "0.402320") and not same_number("0.0412109", "0.0412129")
    assert not same_number("2", "1")


@pytest.fixture(scope="session")
def regenerated(tmp_path_factory):
    """Every cell characterized again from its source (extracted netlist) at both corners,
    written to a temporary folder by the same command as `make views`."""
    out = tmp_path_factory.mktemp("lib_regen")
    cp = subprocess.run([sys.executable, "-m", "kitedge.views.liberty", "-j", str(os.cpu_count() or 2),
                         "--out", str(out)], cwd=REPO, capture_output=True, text=True, timeout=3600)
    assert cp.returncode == 0, cp.stdout[-3000:] + cp.stderr[-3000:]
    return out


@pytest.mark.parametrize("corner", list(CORNERS))
def test_committed_liberty_equals_regenerated(regenerated, corner):
    new = (regenerated / L.lib_path(corner).name).read_text()
    assert not lib_diff(text(corner), new), lib_diff(text(corner), new)[:5]


def test_lib_diff_catches_halved_delay():
    """The comparison above names the cell of a damaged copy (one delay halved)."""
    t = text("tt_025C_1v80")
    body = next(b for a, b in L._blocks(t, "cell") if a == "kitedge_NAND2")
    tab = next(b for _, b in L._blocks(body, "cell_rise"))
    first = re.search(r'values\(\\\s*"([-\d.e]+)', tab)
    v = first.group(1)
    bad = t.replace(body, body.replace(tab, tab.replace(v, f"{float(v) / 2:.6g}", 1)))
    assert bad != t
    d = lib_diff(t, bad)
    assert len(d) == 1 and d[0].startswith("kitedge_NAND2:"), d
