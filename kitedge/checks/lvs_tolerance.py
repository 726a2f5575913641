"""What LVS cannot see: the device sizes that the kit's netgen setup lets through.

    python -m kitedge.checks.lvs_tolerance [--report reports/lvs_tolerance.md] [CELL ...]

The kit's netgen setup (libs.tech/netgen/sky130A_setup.tcl) compares a MOSFET's W and L
with a relative tolerance (`property ... tolerance {w 0.01} {l 0.01}`: 1 %), and first
adds up the W of parallel devices (`parallel {w add}`, same gate, same diffusion nets,
same bulk, equal L; MOSFETs are not combined in series) - but only of parallel devices of
EQUAL W (as drawn): where the devices of a parallel group differ in W, netgen compares them
one by one (measured: RZ2DFF's MP18, W 0.42, in parallel with its generator's CLK pfet,
W 0.5: one step on MP18 fails, 0.42 against 0.425, 1.18 %). compared_w() is that rule. A
schematic device whose W differs from the layout's by one 0.005 um grid step therefore
passes LVS when that step is at most 1 % of what is compared: any device (or equal-W
parallel group) of W >= 0.5 um, and one finger of an equal-W group whose total is >= 0.5
um. L = 0.15 um is safe (one step is 3.3 %).

measure() finds out, on every cell with devices, by running netgen: for every device of
the hand schematic, a copy of the schematic with that device's W raised by one grid step,
and one with its L raised by one grid step, each against the cell's LVS extraction. The
report lists the devices whose one-step change passes. netgen's comparison, read from
these runs (INV_X1's pfet W = 1.0: 1.01 passes, 1.0101 and 0.99 fail): a difference
passes while |a - b| <= tol x min(a, b).
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from functools import cache
from pathlib import Path

from ..cells import CELLS, PREFIX
from ..tools import REPO, ToolError, cli, pdk_file
from . import lvs as netgen, signoff
from .extracted import Device, subckt_devices

GRID_NM = 5                                 # the manufacturing grid, 0.005 um
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
REPORT = REPO / "reports" / "lvs_tolerance.md"
COMMAND = "python -m kitedge.checks.lvs_tolerance --report reports/lvs_tolerance.md"


def tolerances(setup: Path | None = None) -> dict[str, Fraction]:
    """{'w': tol, 'l': tol} of our FETs in the kit setup: each `set devices {}` block lists
    its devices (`lappend devices ...`) and gives them `tolerance {w ..} {l ..}`. Every one
    of FETS must get exactly one setting, the same for all (else one figure would not stand
    for all our devices)."""
    setup = Path(setup or pdk_file("libs.tech/netgen/{pdk}_setup.tcl"))
    got: dict[str, set] = {f: set() for f in FETS}
    for block in re.split(r"^\s*set devices \{\}", setup.read_text(), flags=re.M)[1:]:
        devs = {d for line in re.findall(r"^\s*lappend devices (.*)$", block, re.M) for d in line.split()}
        tol = {tuple(sorted(re.findall(r"\{([wl])\s+([\d.]+)\}", line)))
               for line in re.findall(r"tolerance\s+(.*)$", block, re.M)}
        for f in devs & set(FETS):
            got[f] |= tol
    values = {v for s in got.values() for v in s}
    if any(len(s) != 1 for s in got.values()) or len(values) != 1:
        raise ToolError(f"{setup}: W/L tolerance settings of {', '.join(FETS)}: {got}; expected one, "
                        "the same for all")
    (pairs,) = values
    tol = {k: Fraction(v) for k, v in pairs}
    if set(tol) != {"w", "l"}:
        raise ToolError(f"{setup}: the FET tolerance setting {pairs} lacks W or L")
    return tol


def cells_with_devices() -> list[str]:
    return [c for c in CELLS if devices(c)]


def devices(cell: str) -> list[Device]:
    """The FETs of the cell's hand schematic, in schematic order."""
    p = REPO / "schematics" / f"{cell}.spice"
    if not p.exists():
        return []
    return [d for d in subckt_devices(p).get(PREFIX + cell, []) if d.model in FETS]


def nm(um: float) -> int:
    return round(um * 1000)


def parallel_group(dev: Device, devs: list[Device]) -> list[Device]:
    """The devices netgen adds up with `dev` (`parallel {w add}`, `{l critical}`): same
    model, gate and bulk, the same two diffusion nets, equal L."""
    def key(d: Device):
        dn, g, s, b = d.nodes[:4]
        return d.model, g, frozenset((dn, s)), b, nm(d.l)
    return [d for d in devs if key(d) == key(dev)]


def compared_w(dev: Device, devs: list[Device]) -> float:
    """The W netgen compares for `dev`: its parallel group's W added up when every device
    of the group has the same W, else its own W (see the module docstring)."""
    g = parallel_group(dev, devs)
    if len({nm(x.w) for x in g}) == 1:
        return round(sum(x.w for x in g), 6)
    return dev.w


def past(total_nm: int, tol: Fraction) -> int:
    """The smallest raise, in whole grid steps (nm), that takes `total_nm` past tol:
    raise / total > tol."""
    return (int(tol * total_nm) // GRID_NM + 1) * GRID_NM


def inside(total_nm: int, tol: Fraction) -> float:
    """A raise (nm, not on the grid) just inside the tolerance: 0.9 x tol x total."""
    return float(Fraction(9, 10) * tol * total_nm)


def with_value(text: str, subckt: str, inst: str, key: str, value_um: float) -> str:
    """The schematic `text` with `key` (w or l) of device `inst` of `subckt` set to
    value_um; exactly one such parameter must be there."""
    out, cur, n = [], "", 0
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            cur = tok[1]
        elif tok and tok[0].lower() == ".ends":
            cur = ""
        elif tok and cur == subckt and tok[0] == inst:
            line, k = re.subn(rf"(\s{key}=)\S+", lambda m: f"{m.group(1)}{value_um:.6g}", line, flags=re.I)
            n += k
        out.append(line)
    if n != 1:
        raise ValueError(f"{subckt}: {n} '{key}=' parameters of {inst}, expected one")
    return "\n".join(out) + "\n"


@cache
def extraction(cell: str) -> Path:
    """The cell's LVS extraction (freshly generated layout), once per process."""
    return signoff.extract(cell, tag="lvs_tolerance")


def lvs_of_copy(cell: str, text: str, work: Path) -> netgen.LvsResult:
    """LVS of the cell's layout against `text`, a changed copy of its hand schematic,
    written to work/<cell>.spice."""
    work.mkdir(parents=True, exist_ok=True)
    sch = work / f"{cell}.spice"
    sch.write_text(text)
    return netgen.lvs(extraction(cell), PREFIX + cell, sch, PREFIX + cell, work / "lvs")


def step_copy(cell: str, inst: str, key: str) -> str:
    """The cell's hand schematic with device `inst`'s `key` (w or l) one grid step up,
    headed by a line that says so (a measurement copy, in build/ only)."""
    d = next(x for x in devices(cell) if x.inst == inst)
    v = (nm(d.params[key]) + GRID_NM) / 1000
    text = (REPO / "schematics" / f"{cell}.spice").read_text()
    return (f"* copy of schematics/{cell}.spice for kitedge.checks.lvs_tolerance: {inst} {key} "
            f"{d.params[key]:g} -> {v:g} um (one grid step)\n" + with_value(text, PREFIX + cell, inst, key, v))


@dataclass
class Row:
    cell: str
    inst: str
    model: str
    w: float
    l: float
    group_w: float          # the W netgen compares (compared_w): an equal-W parallel group
                            # added up, else the device's own
    w_step_passes: bool
    l_step_passes: bool


def measure(cells: list[str] | None = None) -> list[Row]:
    """For every device of every cell (with devices): LVS with its W one grid step up, and
    with its L one grid step up; which of them pass."""
    rows = []
    for cell in cells or cells_with_devices():
        devs = devices(cell)
        wd = signoff.work(cell, "lvs_tolerance")
        for d in devs:
            g = compared_w(d, devs)
            rw = lvs_of_copy(cell, step_copy(cell, d.inst, "w"), wd / f"{d.inst}_w")
            rl = lvs_of_copy(cell, step_copy(cell, d.inst, "l"), wd / f"{d.inst}_l")
            rows.append(Row(cell, d.inst, d.model, d.w, d.l, round(g, 6), rw.ok, rl.ok))
    return rows


def expected(row: Row, tol: dict[str, Fraction]) -> tuple[bool, bool]:
    """What netgen's rule predicts for a row: (W step passes, L step passes)."""
    return (GRID_NM <= tol["w"] * nm(row.group_w), GRID_NM <= tol["l"] * nm(row.l))


def report(rows: list[Row], tol: dict[str, Fraction]) -> str:
    cells = sorted({r.cell for r in rows}, key=list(CELLS).index)
    L = ["# What LVS lets through: one grid step on a device", "",
         f"Generated by `{COMMAND}`; do not edit. Method: the docstring of "
         "kitedge/checks/lvs_tolerance.py.", "",
         f"The kit's netgen setup compares W to {float(tol['w']):.0%} and L to {float(tol['l']):.0%} "
         "(relative, of the smaller value), after adding up the W of parallel devices of equal W (parallel devices of unequal W are compared one by one). For every device of every cell's hand schematic, "
         "netgen was run on a copy with that device's W one 0.005 um grid step larger, and on one with "
         "its L one step longer, each against the cell's extracted layout. A change that passes is one "
         "LVS cannot see.", "",
         f"{len(rows)} devices in {len(cells)} cells; W one step up passes on "
         f"{sum(r.w_step_passes for r in rows)}, L one step up on {sum(r.l_step_passes for r in rows)}.", "",
         "| cell | devices | W step passes | of them in a parallel group | L step passes |",
         "|---|---|---|---|---|"]
    for c in cells:
        rs = [r for r in rows if r.cell == c]
        wp = [r for r in rs if r.w_step_passes]
        L.append(f"| {c} | {len(rs)} | {len(wp)} | {sum(abs(r.group_w - r.w) > 1e-9 for r in wp)} | "
                 f"{sum(r.l_step_passes for r in rs)} |")
    L += ["", "## Devices whose W step passes", "",
          "| cell | device | model | W (um) | W compared (parallel group, um) |", "|---|---|---|---|---|"]
    L += [f"| {r.cell} | {r.inst} | {r.model.removeprefix('sky130_fd_pr__')} | {r.w:g} | {r.group_w:g} |"
          for r in rows if r.w_step_passes]
    lp = [r for r in rows if r.l_step_passes]
    L += ["", "## Devices whose L step passes", ""]
    L += ([f"- {r.cell} {r.inst} (L {r.l:g} um)" for r in lp] or ["None."])
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--report", type=Path)
    a = ap.parse_args(argv)
    tol = tolerances()
    rows = measure(a.cells or None)
    off = [r for r in rows if expected(r, tol) != (r.w_step_passes, r.l_step_passes)]
    text = report(rows, tol)
    if a.report:
        a.report.write_text(text)
    print(text)
    for r in off:
        print(f"error: {r.cell} {r.inst}: netgen gave W/L step passes {r.w_step_passes}/{r.l_step_passes}, "
              f"the tolerance rule predicts {expected(r, tol)}", file=sys.stderr)
    return 1 if off else 0


if __name__ == "__main__":
    cli(main)
