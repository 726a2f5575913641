"""Liberty views lib/kitedge_<corner>.lib (every corner with a file in lib/): they parse
(OpenSTA), carry every cell with the required groups, delays grow with load, and each
cell's key arc (every point of its 5x5 clock->Q / first-input tables; the setup and hold
tables of the sequential cells; DCGEN's DC pulse start, end and width) re-simulated now
on the same extracted netlist lands within 10 % of the committed table at every corner
(kitedge.checks.resim). Copies with points shifted by 15 %, and DCGEN with its DC
pull-down cut, are caught by that same check. Razor II cells (RZ2DFF, RZ2DFFS, DCGEN,
ERRSYNC): their groups and arcs, the window hold against the contract, and an OpenSTA
run timing DCGEN -> RZ2DFFS -> ERRSYNC and the window hold. The committed files equal a
full regeneration.
"""
from __future__ import annotations

import json
import math
import os
import sys
import re
import subprocess
from pathlib import Path

import pytest

from kitedge.charz.spec import CELLS, CORNERS, SLEWS, lib_corners
from kitedge import timing
from kitedge.checks import resim
from kitedge.tools import tool
from kitedge.views import liberty as L

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "liberty"
# every corner with a lib/ file (a new kitedge_<corner>.lib is picked up here)
LIB_CORNERS = list(lib_corners())
SIM_CELLS = resim.checked_cells()
RAZOR = ["RZ2DFF", "RZ2DFFS", "DCGEN", "ERRSYNC"]


def text(corner: str) -> str:
    return L.lib_path(corner).read_text()


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_opensta_reads(corner, tmp_path):
    """OpenSTA reads the file: exit status 0, its marker printed, no Error or Warning line
    (L.opensta_read; a missing tool is an error, never a skip). A removed and a garbled
    Liberty fail this same judge: tests/test_cannot_run_sim.py."""
    out = L.opensta_read(L.lib_path(corner), CASES / "read_liberty.tcl")
    assert "KITEDGE_LIB_READ_OK" in out, out[-2000:]


@pytest.mark.parametrize("corner", LIB_CORNERS)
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


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_leakage_sane(corner):
    """Leakage is positive for every cell with an off device between the rails (the tie
    cells have none: 0, never negative); no state of a cell leaks more than its device
    count times INV_X1's leakiest state (each device at most as leaky as an off inverter
    pull-up: a bistable loop caught on its metastable point draws uA, LATCHN at ss once
    read 5292 nW; a bound relative to the cell's own average does not hold for a NANDn,
    whose all-ones state leaks through n parallel off pfets while every other state goes
    through an off series stack, about 2^n times less); and the flops/latches agree
    within 10x at each corner."""
    cells = dict(L._blocks(text(corner), "cell"))
    inv = [float(v) for v in re.findall(r"leakage_power \(\) \{\s*value : ([-+\d.eE]+);",
                                         cells["kitedge_INV_X1"])]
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
        n_dev = len(re.findall(r"^X", (REPO / "schematics" / f"{name}.spice").read_text(), re.M))
        assert max(states) <= n_dev * max(inv), (name, n_dev, max(inv), states)
        if c.kind in ("latch", "ff"):
            seq[name] = avg
    assert len(seq) >= 3 and max(seq.values()) <= 10 * min(seq.values()), seq


@pytest.mark.parametrize("corner", LIB_CORNERS)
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


# ------------------------------------------- key arcs re-simulated at every corner
# kitedge.checks.resim: every point of each cell's key tables (clock->Q or first input ->
# output, 5x5, and the setup/hold tables 2x2 of the sequential cells; DCGEN: the DC pulse
# start, end and width) re-simulated on the extracted netlist at every lib/ corner.
class _Resims(dict):
    """{(cell, corner): Sim}: the key tables as the full regeneration below simulated them
    (the same benches on the same fresh extraction, every point of every table): one
    simulation of each point serves both checks (resim.from_lib). Read on first use, so a
    test of one corner waits for that corner's regeneration only."""
    def __missing__(self, key):
        c, k = key
        self[key] = resim.from_lib(c, k, regen_of(k).read_text())
        return self[key]

    def items(self):
        return [((c, k), self[(c, k)]) for c in SIM_CELLS for k in LIB_CORNERS]


_RESIMS = _Resims()


@pytest.fixture
def resims():
    return _RESIMS


def _by_corner(corners):
    """Each corner's tests on the xdist worker that regenerates it (group liberty_regen_<corner>)."""
    return [pytest.param(k, marks=pytest.mark.xdist_group(f"liberty_regen_{k}"), id=k) for k in corners]


def test_lib_files_are_the_characterized_corners():
    """Every lib/ corner is one `make views` characterizes, and its header, nominal and
    operating conditions are the ones its name decodes to (the benches use those)."""
    assert LIB_CORNERS and set(LIB_CORNERS) == set(CORNERS), (LIB_CORNERS, list(CORNERS))
    for k, (model, temp, vdd) in lib_corners().items():
        t = text(k)
        assert f"models '{model}', {temp:g} C, {vdd:.2f} V" in t.splitlines()[0], k
        assert re.search(rf"nom_temperature : {temp:g};\s*nom_voltage : {vdd:g};", t), k
        assert re.search(rf'operating_conditions \("{k}"\) {{\s*process : 1;\s*'
                         rf"temperature : {temp:g};\s*voltage : {vdd:g};", t), k


@pytest.mark.parametrize("corner", _by_corner(LIB_CORNERS))
@pytest.mark.parametrize("cell", resim.checked_cells())
def test_key_arcs_within_10pct(cell, corner, resims):
    sim = resims[(cell, corner)]
    n, miss = resim.compare(text(corner), sim)
    size = sum(len(i1) * len(i2) for i1, i2, _ in resim.committed(text(corner), cell).values())
    assert not sim.errors, sim.errors[:5]
    assert n == size >= 100 and not miss, "\n".join(map(str, miss[:10]))


def test_every_checked_point_catches_15pct(resims):
    """A 15 % shift (either way) of any checked point, at any corner, is out of 10 % of
    what the re-simulation gives for it."""
    n, slack = 0, []
    for (cell, corner), sim in resims.items():
        for name, key, i, j, v, got in resim.deviations(text(corner), sim):
            n += 1
            for f in (1.15, 0.85):
                if resim.within(v * f, got):
                    slack.append((cell, corner, name, key, i, j, v, got, f))
    assert n > 1000 and not slack, slack[:10]


def shifted(t: str, cell: str, table: "resim.Table", key: str, factor: float, points=None) -> str:
    """The .lib text with `key` of the cell's `table` scaled by `factor` at `points`
    ([(i, j)], None = every point), printed as the writer prints (%.6g)."""
    body = next(b for a, b in L._blocks(t, "cell") if a == f"kitedge_{cell}")
    pin = next(b for a, b in L._blocks(body, "pin") if a == table.pin)
    grp = next(b for _, b in L._blocks(pin, "timing")
               if f'related_pin : "{table.related}"' in b and f'timing_type : "{table.ttype}"' in b)
    tab = next(b for _, b in L._blocks(grp, key))
    vals = re.search(r"values\((.*?)\);", tab, re.S).group(1)
    rows = re.findall(r'"[^"]*"', vals)
    new_rows = []
    for i, r in enumerate(rows):
        nums = r.strip('"').split(", ")
        new_rows.append('"' + ", ".join(L.f(float(x) * factor) if points is None or (i, j) in points
                                        else x for j, x in enumerate(nums)) + '"')
    new_vals = vals
    for r, nr in zip(rows, new_rows):
        new_vals = new_vals.replace(r, nr, 1)
    out = t.replace(body, body.replace(pin, pin.replace(grp, grp.replace(tab, tab.replace(vals, new_vals)))))
    assert out != t
    return out


def _table(cell, prefix):
    return next(tb for tb in resim.tables(cell) if tb.name.startswith(prefix))


# (cell, corner, table name prefix, key, points, factor): the three shifts
# (INV_X1 at ss, NAND2 tt at (4,4), DFF tt at (1,3)), a constraint and the DCGEN pulse end
DAMAGE = [
    ("INV_X1", "ss_100C_1v60", "A->", "cell_rise", None, 1.15),
    ("NAND2", "tt_025C_1v80", "A->", "cell_rise", [(4, 4)], 1.15),
    ("DFF", "tt_025C_1v80", "CLK->", "cell_fall", [(1, 3)], 1.15),
    ("DFF", "tt_025C_1v80", "setup", "rise_constraint", [(0, 0)], 1.15),
    ("DCGEN", "ss_100C_1v60", "CLK->", "cell_rise", [(2, 2)], 0.85),
]


@pytest.mark.parametrize("cell, corner, prefix, key, points, factor", DAMAGE,
                         ids=[f"{d[0]}-{d[1]}-{d[3]}-" + ("all" if d[4] is None else
                              "_".join(f"{i}{j}" for i, j in d[4])) for d in DAMAGE])
def test_shifted_liberty_is_caught(cell, corner, prefix, key, points, factor, resims, tmp_path):
    """A copy of the committed .lib with the point(s) shifted by 15 %, written to tmp_path
    and read back, fails the re-simulation check exactly there."""
    if corner not in LIB_CORNERS:
        pytest.fail(f"corner {corner} has no lib file any more: pick another for this case")
    tb = _table(cell, prefix)
    p = tmp_path / f"kitedge_{corner}.lib"
    p.write_text(shifted(text(corner), cell, tb, key, factor, points))
    n, miss = resim.compare(p.read_text(), resims[(cell, corner)])
    hit = {(m.table, m.key, m.i, m.j) for m in miss}
    i1, i2, _ = L.read_table(text(corner), cell, tb.pin, tb.related, key, tb.ttype)
    want = {(tb.name, key, i, j) for i in range(len(i1)) for j in range(len(i2))
            if points is None or (i, j) in points}
    extra = {(tb.name, "pulse_width", i, j) for _, _, i, j in want} if CELLS[cell].kind == "pulse" else set()
    assert hit == want | extra, (hit, want | extra)
    assert not resim.compare(text(corner), resims[(cell, corner)])[1]


@pytest.mark.parametrize("cell", ["INV_X1", "DCGEN"])
def test_resim_bench_reproduces_committed(cell):
    """The control of the damaged case below: resim's own bench (one session, every key
    point) on the intact extraction lands within 10 % of the committed tables."""
    corner = LIB_CORNERS[0]
    sim = resim.simulate(cell, corner, tag="control")
    n, miss = resim.compare(text(corner), sim)
    assert not sim.errors and n >= 75 and not miss, (sim.errors[:3], [str(m) for m in miss[:5]])


def test_pulse_cut_pulldown_is_caught(tmp_path):
    """DCGEN with the DC NAND pull-down cut (the nfets on DC removed from the fresh
    extraction): no DC low pulse, so every checked point of CLK->DC (start, end, width)
    fails the re-simulation against the committed tables."""
    from kitedge.checks.extracted import drop_devices
    from kitedge.charz.netlist import netlist
    for cell in [c for c, s in CELLS.items() if s.kind == "pulse"]:
        corner = LIB_CORNERS[0]
        out = next(iter(CELLS[cell].outputs))
        sp, _, _ = netlist(cell, corner)
        cut = tmp_path / f"{cell}_cut.spice"
        assert drop_devices(sp, f"kitedge_{cell}", lambda d: "nfet" in d.model and out in (d.nodes[0], d.nodes[2]), cut)
        sim = resim.simulate(cell, corner, sp=cut, tag="pulldown_cut")
        n, miss = resim.compare(text(corner), sim)
        assert n > 0 and len(miss) == n and sim.errors, (cell, n, len(miss))


def dc_waveform_misses(dc_pulse: dict) -> list[str]:
    """Corners where the DC waveform driven into RZ2DFFS (spec.DC_PULSE: fall after CLK,
    low time) is not DCGEN's own at DC_SLEW and DC_LOAD (its fan-out of RZ2DFFS DC pins) in
    its committed Liberty, to the 1 ps DC_PULSE is written with."""
    from kitedge.charz.spec import DC_LOAD, DC_SLEW
    out = []
    for k in LIB_CORNERS:
        start, end, level = resim.pulse_window("DCGEN", text(k), DC_SLEW, DC_LOAD)
        want = (round(start, 3), round(end - start, 3))
        if level != 0 or k not in dc_pulse or any(abs(a - b) > 0.0015 for a, b in zip(dc_pulse[k], want)):
            out.append(f"{k}: DC_PULSE {dc_pulse.get(k)} vs DCGEN's Liberty {want}")
    return out


def test_rz2dffs_dc_waveform_is_dcgens():
    """RZ2DFFS is characterized with DC driven as DCGEN drives it: the waveform typed in
    spec.DC_PULSE must be DCGEN's pulse in the committed Liberty at every corner (a
    redesigned DCGEN must bring new DC_PULSE figures and a new RZ2DFFS characterization)."""
    from kitedge.charz.spec import DC_PULSE
    assert not dc_waveform_misses(DC_PULSE), dc_waveform_misses(DC_PULSE)
    stale = {k: (f, w * 0.85) for k, (f, w) in DC_PULSE.items()}
    assert len(dc_waveform_misses(stale)) == len(LIB_CORNERS)


def test_bisect_again_is_the_bisection():
    """bisect_again gives what the full bisection gives: from its two decisive trials when
    the committed figure is right, through the full bisection when it is not."""
    from kitedge.charz import seq
    lo, hi = seq.SEQ_GRID
    for thr in (-0.6, -0.1234, 0.0057, 0.4):
        calls, fulls = [], []

        def trial(t):
            calls.append(t)
            return t >= thr

        def full():
            fulls.append(1)
            a, b = lo, hi
            if trial(a):
                return a
            while b - a > seq.CONSTRAINT_RES:
                m = (a + b) / 2
                a, b = (a, m) if trial(m) else (m, b)
            return b
        exact = full()
        seen = set(calls)
        # the committed figure as the Liberty prints it (%.6g): the same float, bit for bit,
        # from two trials at points the bisection itself tried
        for near in (exact, float(L.f(exact))):
            calls.clear(), fulls.clear()
            assert seq.bisect_again(trial, lo, hi, near, full, True) == exact
            assert len(calls) <= 2 and not fulls and set(calls) <= seen
        for wrong in (exact * 1.15 + 0.01, exact - 0.05):
            fulls.clear()
            assert seq.bisect_again(trial, lo, hi, wrong, full, True) == exact
            assert fulls, (thr, wrong)


def _set_constraint(t: str, cell: str, ttype: str, key: str, i: int, j: int, v: float) -> str:
    """The .lib text with point (i, j) of the cell's `ttype` `key` table set to v."""
    body = next(b for a, b in L._blocks(t, "cell") if a == f"kitedge_{cell}")
    grp = next(b for _, b in L._blocks(body, "timing") if f'timing_type : "{ttype}"' in b)
    tab = next(b for _, b in L._blocks(grp, key))
    vals = re.search(r"values\((.*?)\);", tab, re.S).group(1)
    rows = re.findall(r'"([^"]*)"', vals)
    nums = rows[i].split(", ")
    nums[j] = L.f(v)
    new_vals = vals.replace(f'"{rows[i]}"', '"' + ", ".join(nums) + '"', 1)
    out = t.replace(body, body.replace(grp, grp.replace(tab, tab.replace(vals, new_vals))))
    assert out != t
    return out


def test_constraint_search_starts_but_never_decides(tmp_path):
    """The regeneration starts each setup/hold search at the committed figure
    (views.liberty.constraint_hints) and keeps it only when the bisection's two decisive
    trials confirm it. Damaged start values (DFF: a setup one grid step late, a hold 50 ps
    early) are bisected in full: the regenerated figures are the committed ones, so the
    damaged file differs from the regeneration exactly at the damaged points."""
    from kitedge.charz.seq import SEQ_GRID, grid_step
    corner = LIB_CORNERS[0]
    q = grid_step(*SEQ_GRID)
    good = L.constraint_hints("DFF", corner)
    v, h = good[("setup", True)][0][0], good[("hold", False)][1][1]
    bad = _set_constraint(text(corner), "DFF", "setup_rising", "rise_constraint", 0, 0, v + q)
    bad = _set_constraint(bad, "DFF", "hold_rising", "fall_constraint", 1, 1, h - 0.05)
    lib = tmp_path / f"kitedge_{corner}.lib"
    lib.write_text(bad)
    hints = L.constraint_hints("DFF", corner, lib)
    assert hints[("setup", True)][0][0] != v and hints[("hold", False)][1][1] != h
    r = L.characterize("DFF", corner, tmp_path / "work", hints_lib=lib)
    got = {(k.split("_")[0], k.endswith("rise")): rows for k, rows in r["constraints"].items()}
    for key, rows in good.items():
        assert [[L.f(x) for x in row] for row in got[key]] == [[L.f(x) for x in row] for row in rows], key


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_razor_contract(corner):
    """Razor II figures against the timing contract (reports/razor_mc.md): the window hold
    of RZ2DFF/RZ2DFFS lies within the CLK fall that closes the window, widened by the two
    ramps (the TG nfet and the keeper pfet take CLK itself, so with a slow clock edge the
    keeper engages as CLK starts to fall; D's 50 % point is half its ramp from where N
    starts to move), give or take 0.3 ns (the latch's own D -> N time before it shuts, its
    hold after); the DCGEN pulse (DC rise - DC fall at
    5 fF) is at least 0.2 ns and ends before CLK falls; ERRSYNC's hold is a flip-flop's."""
    from kitedge.charz.comb import RAMP
    from kitedge.charz.spec import RZ_HIGH
    t = text(corner)
    for cell in ("RZ2DFF", "RZ2DFFS"):
        for d in ("rise", "fall"):
            sc, sd, rows = L.read_table(t, cell, "D", "CLK", f"{d}_constraint", "hold_rising")
            for i, row in enumerate(rows):
                for j, v in enumerate(row):
                    ramps = (sc[i] + sd[j]) * RAMP / 2
                    assert RZ_HIGH - ramps - 0.3 < v < RZ_HIGH + ramps + 0.3, (cell, d, sc[i], sd[j], v)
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
                        capture_output=True, text=True, cwd=tmp_path)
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


_REGEN: dict[str, Path] = {}


def regen_of(corner: str) -> Path:
    """The .lib of one corner with every cell characterized again from its source (extracted
    netlist), written by the same command as `make views` (--corners <corner> --out), once
    per test session: the first worker to ask runs it into the session's shared store
    (kitedge.share.once), every other test reads that file."""
    if corner not in _REGEN:
        from kitedge import share
        out = share.shared_dir() / "lib_regen" / corner

        def run():
            cp = subprocess.run([sys.executable, "-m", "kitedge.views.liberty", "-j", str(share.slots()),
                                 "--corners", corner, "--out", str(out)], cwd=REPO, capture_output=True,
                                text=True)
            assert cp.returncode == 0, cp.stdout[-3000:] + cp.stderr[-3000:]
            # what each cell-corner cost (`make times`: the characterization's unit cost)
            per = {c: json.loads((out / "work" / corner / f"{c}.json").read_text()).get("cpu_s", 0.0)
                   for c in CELLS}
            timing.note(f"charz__{corner}", {"booked_in": "tests/test_liberty.py", "corners": {corner: per},
                                             "booked_on": timing.current_test(),
                                             "cpu_total": sum(per.values())})
            return {"lib": str(out / L.lib_path(corner).name)}
        rec, _ = share.once(f"liberty_regen_{corner}", run)
        _REGEN[corner] = Path(rec["lib"])
    return _REGEN[corner]


@pytest.mark.parametrize("corner", _by_corner(LIB_CORNERS))
def test_committed_liberty_equals_regenerated(corner):
    new = regen_of(corner).read_text()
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


# ------------------------------------------------------- the window as a constraint
@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_min_pulse_width_high_on_razor_clk(corner):
    """min_pulse_width_high (the shortest CLK high time leaving the guarded window,
    kitedge.charz.window) sits on CLK of RZ2DFF and RZ2DFFS, and only there; no cell has a
    low-pulse figure. The figure is longer than the window hold's measured window opening
    is late: more than the DCGEN pulse end (DC back up) plus 3 FO4 at the tt FO4 floor.
    (The figure itself is compared with independent benches in tests/test_razor_ext.py.)"""
    t = text(corner)
    for name, c in CELLS.items():
        if c.kind == "phys":
            continue
        for pin in (c.inputs or []):
            assert L.read_min_pulse(t, name, pin, "low") is None, (name, pin)
            v = L.read_min_pulse(t, name, pin, "high")
            if name in ("RZ2DFF", "RZ2DFFS") and pin == "CLK":
                _, _, rise = L.read_table(t, "DCGEN", "DC", "CLK", "cell_rise", "rising_edge")
                assert v is not None and v > min(sum(rise, [])), (name, v)
            else:
                assert v is None, (name, pin, v)


@pytest.mark.shortfall("rz2dff-min-clk-high-11-fo4")
@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_min_clk_high_within_11_fo4(corner):
    """Issue 19's figure: the minimum CLK high time of RZ2DFF (its guarded window of 3 FO4
    included) <= 11 FO4 of the corner (razor_mc.fo4_of at the corner's conditions)."""
    from kitedge.charz import window
    from kitedge.checks import razor_mc
    fo4 = razor_mc.fo4_of(window.condition(corner))
    v = L.read_min_pulse(text(corner), "RZ2DFF", "CLK")
    assert v is not None and v <= 11 * fo4, (f"{corner}: min CLK high {v} ns = {v / fo4:.2f} FO4 "
                                             f"(FO4 {fo4 * 1000:.1f} ps), goal <= 11 FO4")
