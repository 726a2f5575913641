"""Re-simulate each cell's key arc at every Liberty corner and hold the committed tables to it.

    python -m kitedge.checks.resim [--cells DFF ...] [--corners ss_100C_1v60 ...] [-j 2]

Which tables (per cell kind, kitedge.charz.spec):
  comb    first input -> output (the arc the .lib lists first): cell_rise/fall, transitions
  latch, ff, razor
          clock edge -> Q (rising_edge, LATCHN falling_edge); and the data pin's setup and
          hold tables (rise/fall_constraint; razor hold = the error-window hold)
  pulse   clock rise -> output (DCGEN: cell_fall = DC low-pulse start, cell_rise = its end)
          and the pulse width (cell_rise - cell_fall), position and width of the low pulse
Points: every point of those tables - the 5x5 delay tables (their four corner points and
centre included) and the 2x2 constraint tables.

Corners: every lib/kitedge_<corner>.lib (spec.lib_corners), each at its own model section,
temperature and supply; a new corner file is picked up without an edit here.

Benches: the characterization's own (kitedge.charz comb.point, seq.edge_q, seq.constraint,
razor.window_hold, razor.dcgen_point) on the same Magic-extracted netlist with parasitics
(charz.netlist.netlist), one ngspice session per (cell, corner) running every point, with
the session set up as the characterization sets it (ERR load, Q load for the constraints).
A point passes when the re-simulated value is within TOL (10 %) of the committed one; a
point whose bench fails (no output edge, no passing constraint trial) fails. Constraints
are found again as the characterization's bisection finds them (bisect_again: its two
decisive trials around the committed figure, the full bisection when they disagree): the
same grid, so a figure reproduces exactly and 10 % holds for small constraints too.
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from ..charz import comb, razor, seq
from ..charz.netlist import netlist
from ..charz.ngspice import Session, SimError
from ..charz.spec import (CELLS, LIB_DIR, LIB_PREFIX, Cell, LibertyError, conditions,
                          lib_corners, liberty_braces)
from ..tools import BUILD
from ..views.liberty import read_table
from .extracted import subckt_ports

TOL = 0.10
WORK = BUILD / "resim"
KINDS = ("comb", "latch", "ff", "razor", "pulse")
NLDM = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONS = ("rise_constraint", "fall_constraint")


def checked_cells() -> list[str]:
    return [c for c, s in CELLS.items() if s.kind in KINDS]


def lib_text(corner: str, lib_dir: Path = LIB_DIR) -> str:
    """The text of lib_dir/kitedge_<corner>.lib; a missing file, or one whose braces do not
    pair up (a cut file, a removed brace), is a LibertyError naming it."""
    p = Path(lib_dir) / f"{LIB_PREFIX}{corner}.lib"
    if not p.is_file():
        raise LibertyError(f"Liberty file {p} missing")
    text = p.read_text()
    liberty_braces(text, str(p))
    return text


@dataclass(frozen=True)
class Table:
    """One checked timing group of a cell: `name` as printed in failures."""
    name: str
    pin: str
    related: str
    ttype: str
    keys: tuple[str, ...]


def tables(cell: str) -> list[Table]:
    c = CELLS[cell]
    if c.kind == "comb":
        out, inp = next(iter(c.outputs)), c.inputs[0]
        return [Table(f"{inp}->{out}", out, inp, "combinational", NLDM)]
    if c.kind == "pulse":
        out = next(iter(c.outputs))
        return [Table(f"{c.clock}->{out}", out, c.clock, "rising_edge", NLDM)]
    edge = "rising_edge" if c.clock_active_high else "falling_edge"
    res = [Table(f"{c.clock}->{c.q}", c.q, c.clock, edge, NLDM)]
    # constraints are checked at the closing edge of a latch, the capture edge of a flop
    cedge = "falling" if (c.kind == "latch" and c.clock_active_high) else "rising"
    for k in ("setup", "hold"):
        res.append(Table(f"{k}_{cedge} {c.data}", c.data, c.clock, f"{k}_{cedge}", CONS))
    return res


def committed(text: str, cell: str) -> dict[tuple[str, str], tuple[list, list, list]]:
    """{(table name, key): (index_1, index_2, rows)} of the checked tables in a .lib text;
    pulse cells get a derived 'pulse_width' table (cell_rise - cell_fall)."""
    out = {}
    for t in tables(cell):
        for k in t.keys:
            out[(t.name, k)] = read_table(text, cell, t.pin, t.related, k, t.ttype)
    if CELLS[cell].kind == "pulse":
        t = tables(cell)[0]
        i1, i2, rise = out[(t.name, "cell_rise")]
        fall = out[(t.name, "cell_fall")][2]
        out[(t.name, "pulse_width")] = (i1, i2, [[r - f for r, f in zip(a, b)]
                                                 for a, b in zip(rise, fall)])
    return out


def interpolate(i1, i2, rows, x: float, y: float) -> float:
    """Bilinear look-up of a table at (index_1 = x, index_2 = y), linear beyond its edges
    (as STA tools read NLDM tables)."""
    def seg(axis, v):
        k = max(0, min(len(axis) - 2, next((n for n in range(len(axis) - 1)
                                               if v <= axis[n + 1]), len(axis) - 2)))
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    a, u = seg(i1, x)
    b, w = seg(i2, y)
    r0 = rows[a][b] + (rows[a][b + 1] - rows[a][b]) * w
    r1 = rows[a + 1][b] + (rows[a + 1][b + 1] - rows[a + 1][b]) * w
    return r0 + (r1 - r0) * u


def pulse_window(cell: str, text: str, slew: float, load: float) -> tuple[float, float, int]:
    """(start, end, level) of a pulse cell's output pulse after its clock's rising edge
    (50 % to 50 %, ns) from its Liberty arcs at input slew `slew` (ns, 20-80 %) and load
    `load` (pF); level 0 = a low pulse (the output falls first)."""
    t = tables(cell)[0]
    fall = interpolate(*read_table(text, cell, t.pin, t.related, "cell_fall", t.ttype), slew, load)
    rise = interpolate(*read_table(text, cell, t.pin, t.related, "cell_rise", t.ttype), slew, load)
    return (fall, rise, 0) if fall < rise else (rise, fall, 1)


# ------------------------------------------------------------------- simulation
@dataclass
class Sim:
    """Re-simulated values {(table, key): rows} (None where the bench failed) + notes."""
    cell: str
    corner: str
    values: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    seconds: float = 0.0
    n_tran: int = 0


def _grid(shape_from, sim: Sim, name: str, keys) -> None:
    i1, i2, _ = shape_from
    for k in keys:
        sim.values[(name, k)] = [[None] * len(i2) for _ in i1]


def _nldm_point(s: Session, c: Cell, slew: float, load: float) -> dict:
    if c.kind == "comb":
        out, pin = next(iter(c.outputs)), c.inputs[0]
        rows = [comb.point(s, c, pin, out, side, pos, slew, load)
                for side, pos in c.sensitizations(pin, out)]
        return {k: max(r[k] for r in rows) for k in NLDM}
    if c.kind == "pulse":
        return razor.dcgen_point(s, c, slew, load)
    return seq.edge_q(s, c, slew, load)


def simulate(cell: str, corner: str, text: str | None = None, sp: Path | None = None,
             tag: str = "") -> Sim:
    """Every point of the cell's checked tables at `corner` (table axes from the committed
    .lib `text`); `sp`: simulate this netlist instead of the fresh extraction."""
    t0 = time.time()
    c = CELLS[cell]
    model, temp, vdd = conditions(corner)
    ref = committed(text if text is not None else lib_text(corner), cell)
    if sp is None:
        src, ports, _ = netlist(cell, corner)
    else:
        src, ports = sp, subckt_ports(sp, "kitedge_" + cell)
    sim = Sim(cell, corner)
    wd = WORK / corner / (cell + (f"_{tag}" if tag else ""))
    with Session(wd, src, "kitedge_" + cell, ports, c.inputs, list(c.outputs),
                 model, temp, vdd) as s:
        s.corner = corner
        if c.err:
            s.load(c.err, 0.002)          # as razor.characterize sets it
        for t in tables(cell):
            shape = ref[(t.name, t.keys[0])]
            _grid(shape, sim, t.name, t.keys)
            i1, i2, _ = shape
            if t.keys == NLDM:
                for i, sl in enumerate(i1):
                    for j, ld in enumerate(i2):
                        try:
                            r = _nldm_point(s, c, sl, ld)
                        except SimError as e:
                            sim.errors.append(f"{t.name} ({i},{j}): {str(e).splitlines()[0]}")
                            continue
                        for k in NLDM:
                            sim.values[(t.name, k)][i][j] = r[k]
                continue
            s.load(c.q, c.loads[2])        # as seq.characterize sets it for constraints
            kind = t.ttype.split("_")[0]
            for k in t.keys:
                rising = k.startswith("rise")
                for i, sc in enumerate(i1):
                    for j, sd in enumerate(i2):
                        near = ref[(t.name, k)][2][i][j]
                        try:
                            v = constraint_again(s, c, kind, rising, sc, sd, near)
                        except SimError as e:
                            sim.errors.append(f"{t.name} {k} ({i},{j}): {str(e).splitlines()[0]}")
                            continue
                        sim.values[(t.name, k)][i][j] = v
        sim.n_tran = s.n_tran
    if c.kind == "pulse":
        name = tables(cell)[0].name
        rise, fall = sim.values[(name, "cell_rise")], sim.values[(name, "cell_fall")]
        sim.values[(name, "pulse_width")] = [[None if r is None or f is None else r - f
                                              for r, f in zip(a, b)] for a, b in zip(rise, fall)]
    sim.seconds = round(time.time() - t0, 1)
    return sim


def from_lib(cell: str, corner: str, text: str, committed_text: str | None = None) -> Sim:
    """The checked tables as a regenerated .lib `text` gives them (`python -m
    kitedge.views.liberty --out`: the characterization's benches, comb.point, seq.edge_q,
    seq.constraint, razor.window_hold and razor.dcgen_point, on the fresh extraction, over
    every point of every table, these included). make test regenerates the library anyway
    (committed == regenerated), so its key arcs are read from there rather than simulated
    a second time; simulate() stays the bench for a netlist of its own (a damaged copy)
    and for `python -m kitedge.checks.resim` without a regeneration. Axes that differ from
    the committed file's (`committed_text`, default lib/) are an error of the Sim."""
    sim = Sim(cell, corner)
    ref = committed(committed_text if committed_text is not None else lib_text(corner), cell)
    for key, (i1, i2, rows) in committed(text, cell).items():
        r1, r2, _ = ref[key]
        if (i1, i2) != (r1, r2):
            sim.errors.append(f"{key[0]} {key[1]}: regenerated axes {i1} x {i2}, committed {r1} x {r2}")
        sim.values[key] = rows
    return sim


def constraint_again(s: Session, c: Cell, kind: str, rising: bool, slew_c: float,
                     slew_d: float, near: float) -> float:
    """seq.constraint / razor.window_hold's figure, searched from `near`."""
    if c.kind == "razor" and kind == "hold":
        return razor.window_hold(s, c, rising, slew_c, slew_d, near)
    return seq.constraint(s, c, kind, rising, slew_c, slew_d, near)


# ------------------------------------------------------------------- comparison
@dataclass(frozen=True)
class Miss:
    cell: str
    corner: str
    table: str
    key: str
    i: int
    j: int
    committed: float
    simulated: float | None

    def __str__(self):
        got = "bench failed" if self.simulated is None else f"{self.simulated:.6g}"
        return (f"{self.cell} {self.corner} {self.table} {self.key} [{self.i},{self.j}]: "
                f"committed {self.committed:.6g}, re-simulated {got}")


def within(committed_v: float, sim_v: float | None, tol: float = TOL) -> bool:
    return sim_v is not None and abs(sim_v - committed_v) <= tol * abs(committed_v)


def deviations(text: str, sim: Sim):
    """(table, key, i, j, committed, re-simulated) for every checked point."""
    for (name, key), (_, _, rows) in committed(text, sim.cell).items():
        got = sim.values[(name, key)]
        for i, row in enumerate(rows):
            for j, v in enumerate(row):
                yield name, key, i, j, v, got[i][j]


def compare(text: str, sim: Sim, tol: float = TOL) -> tuple[int, list[Miss]]:
    """(points checked, points off by more than tol) of a .lib text against a Sim."""
    pts = list(deviations(text, sim))
    bad = [Miss(sim.cell, sim.corner, *p) for p in pts if not within(p[4], p[5], tol)]
    return len(pts), bad


def worst(text: str, sim: Sim) -> float:
    """Largest |re-simulated - committed| / |committed| over the points (inf: bench failed)."""
    return max((abs(g - v) / abs(v) if g is not None else float("inf"))
               for *_, v, g in deviations(text, sim))


def run_all(cells=None, corners=None, jobs: int = 2) -> dict[tuple[str, str], Sim]:
    """Simulate every (cell, corner), in parallel processes (slowest first)."""
    cells = cells or checked_cells()
    corners = corners or list(lib_corners())
    cost = {"razor": 8, "ff": 3, "latch": 3}
    todo = sorted(((c, k) for c in cells for k in corners),
                  key=lambda ck: -cost.get(CELLS[ck[0]].kind, 1))
    with ProcessPoolExecutor(max(1, jobs)) as ex:
        futs = {ex.submit(simulate, c, k): (c, k) for c, k in todo}
        return {futs[f]: f.result() for f in as_completed(futs)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--corners", nargs="*")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    bad_c = [c for c in a.cells or [] if c not in checked_cells()]
    bad_k = [k for k in a.corners or [] if k not in lib_corners()]
    if bad_c or bad_k:
        what = "; ".join(f"unknown {n} {b}" for n, b in (("cells", bad_c), ("corners", bad_k)) if b)
        ap.error(f"{what} (cells: {' '.join(checked_cells())}; corners: {' '.join(lib_corners())})")
    t0 = time.time()
    sims = run_all(a.cells, a.corners, a.jobs)
    fails = 0
    for (c, k), sim in sorted(sims.items()):
        n, miss = compare(lib_text(k), sim)
        fails += bool(miss)
        print(f"{k} {c:8s} {n:3d} points, {len(miss)} off by > {TOL:.0%}, worst "
              f"{worst(lib_text(k), sim):.2%}  ({sim.seconds} s, {sim.n_tran} transients)")
        for m in miss[:5]:
            print("    " + str(m))
    print(f"{len(sims)} cell-corners, {fails} failing, {time.time() - t0:.1f} s")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
