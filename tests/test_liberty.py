"""Liberty views lib/kitedge_<corner>.lib: they parse (OpenSTA), carry every cell with the
required groups, delays grow with load, and one arc per cell re-simulated now (on the
same extracted / schematic netlist) lands within 10 % of the committed table value.
A copy with one delay halved must be caught by that same check.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kitedge.charz.spec import CELLS, CORNERS, SLEWS
from kitedge.views import liberty as L

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "liberty"
TOL = 0.10
# the re-simulated point: slew index, load index (INV_X1: 0.05 ns, 5 fF)
PT = (1, 2)
SIM_CELLS = [c for c, s in CELLS.items() if s.kind in ("comb", "latch", "ff")]


def text(corner: str) -> str:
    return L.lib_path(corner).read_text()


def committed_point(t: str, cell: str, key: str) -> tuple[float, float, float]:
    c = CELLS[cell]
    if c.kind == "comb":
        pin, rel, tt = next(iter(c.outputs)), c.inputs[0], "combinational"
    else:
        pin, rel = "Q", c.clock
        tt = "rising_edge" if c.clock_active_high else "falling_edge"
    i1, i2, rows = L.read_table(t, cell, pin, rel, key, tt)
    return i1[PT[0]], i2[PT[1]], rows[PT[0]][PT[1]]


def within(committed: float, sim: float) -> bool:
    return abs(sim - committed) <= TOL * abs(committed)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads(corner, tmp_path):
    sta = shutil.which("sta")
    if not sta:
        pytest.skip("OpenSTA not on PATH")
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
            assert f'function : "{fn}"' in pins[o]
        if c.kind == "comb":
            assert pins[next(iter(c.outputs))].count("timing ()") == len(c.inputs)
            assert "internal_power ()" in pins[next(iter(c.outputs))]
        if c.kind in ("latch", "ff"):
            grp = "ff" if c.kind == "ff" else "latch"
            assert re.search(rf"\b{grp} \(\"IQ\", \"IQN\"\)", b)
            edge = "rising" if (c.kind == "ff" or not c.clock_active_high) else "falling"
            for k in ("setup", "hold"):
                assert f'timing_type : "{k}_{edge}"' in pins["D"], (name, k)
            assert 'clock : "true"' in pins[c.clock]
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
        arcs = ([(next(iter(c.outputs)), p, "combinational") for p in c.inputs] if c.kind == "comb"
                else [("Q", c.clock, "rising_edge" if c.clock_active_high else "falling_edge")])
        for pin, rel, tt in arcs:
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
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
