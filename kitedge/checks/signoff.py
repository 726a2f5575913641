"""Per-cell sign-off: DRC (Magic full + kit KLayout deck) between TAPs and in an
abutment array, netgen LVS against the hand schematic, and the Magic-extracted
netlist with parasitics simulated against the Verilog model at tt and ss.

    python -m kitedge.checks.signoff CELL [CELL ...]    (make signoff runs one job per cell)

Cells without logic get a stated test instead of LVS/simulation:
  TAP    extraction merges VPB into VPWR and VNB into VGND (two nets, not four);
  FILL*  extraction holds no device;
  TIEHI/TIELO  hold their rail (within 10 %) into TIE_LOAD_OHM to the other rail: 100 kOhm,
         18 uA, a hundred times the gate leakage of the inputs a tie cell drives.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as db

from .. import spice
from ..cells import CELLS, PREFIX, build
from ..charz.spec import conditions, lib_corners
from ..tools import BUILD, REPO, cli
from . import klayout_deck, lvs as netgen, magic
from .extracted import subckt_devices, subckt_ports
from .rows import abutment_array, between_taps

OUT = BUILD / "signoff"
NO_LOGIC = {"TAP", "FILL1", "FILL2", "FILL4", "TIEHI", "TIELO"}
# every Liberty corner in lib/, each at its own model section, temperature and supply
CORNERS = tuple(lib_corners())
TIE_LOAD_OHM = 100e3
# neighbours placed beside the cell in its abutment array (those that exist)
NEIGHBOURS = ["INV_X1", "NAND2", "DFF", "FILL1", "TAP"]


def work(cell: str, step: str = "") -> Path:
    """build/signoff/<cell>/<step>: each step its own folder, so steps run in parallel."""
    p = OUT / cell / step
    p.mkdir(parents=True, exist_ok=True)
    return p


def cell_gds(cell: str, wd: Path | None = None) -> Path:
    """The lone cell, freshly generated."""
    wd = wd or work(cell)
    ly = db.Layout()
    ly.dbu = 0.001
    build(cell, ly)
    p = wd / f"{cell}.gds"
    ly.write(str(p))
    return p


def drc_many(ly: db.Layout, tops: list[str], wd: Path) -> dict[str, dict[str, dict[str, int]]]:
    """Magic drc(full) and the kit KLayout deck on many placements of one layout, one run
    of each tool (klayout_deck.drc_slots, magic.drc_many: each top checked on its own):
    {top: {"magic": {...}, "klayout": {...}}}."""
    wd.mkdir(parents=True, exist_ok=True)
    k, gds = klayout_deck.drc_slots(ly, tops, wd / "slots.lyrdb")
    m = magic.drc_many(gds, tops, wd / "magic")
    return {t: {"magic": m[t], "klayout": k[t]} for t in tops}


def neighbours(cell: str) -> list[str]:
    return [n for n in NEIGHBOURS if n in CELLS and n != cell]


def drc_contexts(cells: list[str], wd: Path) -> dict[str, dict[str, dict]]:
    """Every cell between TAPs and in its abutment array, all placed in one layout and
    checked by one Magic and one KLayout run: {cell: {"taps": {...}, "array": {...}}}
    (each as drc() gives it)."""
    ly = db.Layout()
    ly.dbu = 0.001
    tops = {}
    for c in cells:
        tops[between_taps(c, ly)[1].name] = (c, "taps")
        tops[abutment_array(c, neighbours(c), ly)[1].name] = (c, "array")
    got = drc_many(ly, list(tops), wd)
    out: dict[str, dict[str, dict]] = {c: {} for c in cells}
    for t, (c, kind) in tops.items():
        out[c][kind] = got[t]
    return out



def extract(cell: str, parasitics: bool = False, gds: Path | None = None, tag: str = "") -> Path:
    """Extract the cell (or a given GDS of it) in its own folder; `tag` keeps callers apart.
    The LVS extraction keeps same-named disconnected pieces apart (magic.UNIQUE); the
    parasitic one, which characterization reads, is left as it was (with `extract unique`
    Magic lists the coupling capacitors in another order)."""
    wd = work(cell, ("pex" if parasitics else "ext") + (f"_{tag}" if tag else "") + ("_given" if gds else ""))
    return magic.extract(gds or cell_gds(cell, wd), PREFIX + cell, wd, parasitics, unique=not parasitics)


def lvs(cell: str, gds: Path | None = None, schematic: Path | None = None) -> netgen.LvsResult:
    sp = extract(cell, gds=gds)
    sch = schematic or REPO / "schematics" / f"{cell}.spice"
    return netgen.lvs(sp, PREFIX + cell, sch, PREFIX + cell, sp.parent / "lvs")


def ports(spice: Path, subckt: str) -> list[str]:
    """Ports of `subckt` in `spice`. A netlist without that subckt is an error (ValueError
    naming both), never an empty port list that a caller could read as a result."""
    return subckt_ports(spice, subckt)


def tap_nets(gds: Path | None = None) -> list[str]:
    """Ports of the extracted TAP: two (VPWR~VPB, VGND~VNB) when the taps strap the wells."""
    return ports(extract("TAP", gds=gds), PREFIX + "TAP")


def tap_straps(p: list[str]) -> bool:
    """Two ports, one of the supply (VPWR or VPB) and one of the ground (VGND or VNB)."""
    return len(p) == 2 and bool({"VPWR", "VPB"} & set(p)) and bool({"VGND", "VNB"} & set(p))


def devices(cell: str) -> int:
    return sum(len(v) for v in subckt_devices(extract(cell, tag="count")).values())


def tie_level(cell: str, corner: str) -> float:
    """DC output of the extracted TIEHI/TIELO into TIE_LOAD_OHM to the opposite rail, in
    volts, at the corner's model section, temperature and supply."""
    section, temp, vdd = conditions(corner)
    sp = extract(cell, parasitics=True, tag=corner)
    wd = work(cell, f"tie_{corner}")
    pins = ports(sp, PREFIX + cell)
    out = "HI" if cell == "TIEHI" else "LO"
    other = "0" if cell == "TIEHI" else "vdd"
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", out: "out"}
    deck = f"""* {cell} tie level, {corner}
{spice.lib_line(section)}
.option scale=1.0u
.temp {temp:g}
.include {sp}
Vdd vdd 0 {vdd:g}
X1 {' '.join(nodes[p] for p in pins)} {PREFIX}{cell}
Rload out {other} {TIE_LOAD_OHM}
.control
op
print v(out)
.endc
.end
"""
    r = spice.batch(wd, "tie.sp", deck)     # one thread (kitedge.spice); a killed run raises
    m = re.search(r"v\(out\)\s*=\s*([-0-9.eE+]+)", r.stdout)
    if not m:
        raise RuntimeError(f"{r.describe()}: no v(out) for {cell}:\n{r.stdout[-1500:]}{r.stderr[-1500:]}")
    return float(m.group(1))


def sim(cell: str, corner: str):
    from .logic_equiv import compare
    sp = extract(cell, parasitics=True, tag=corner)
    return compare(cell, sp, PREFIX + cell, corner, workdir=work(cell, f"sim_{corner}"))


def run(cell: str) -> list[tuple[str, bool, str]]:
    """Every sign-off step of one cell: [(step, passed, detail)]."""
    if cell not in CELLS:
        raise KeyError(f"unknown cell '{cell}'")
    res = []
    ctx = drc_contexts([cell], work(cell, "drc"))[cell]
    for name, kind in (("drc between taps", "taps"), ("drc abutment array", "array")):
        d = ctx[kind]
        res.append((name, not (d["magic"] or d["klayout"]), str(d)))
    if cell == "TAP":
        try:
            p = tap_nets()
            res.append(("tap straps wells", tap_straps(p), str(p)))
        except ValueError as e:         # the extraction holds no kitedge_TAP subckt
            res.append(("tap straps wells", False, str(e)))
    elif cell.startswith("FILL"):
        n = devices(cell)
        res.append(("fill has no device", n == 0, f"{n} devices"))
    else:
        r = lvs(cell)
        order = "" if r.port_order_ok else f" port order: extracted {r.port_orders[0]}, schematic {r.port_orders[1]}"
        res.append(("lvs", r.ok, f"match={r.match} property_errors={r.property_errors}{order} ({r.report})"))
        for c in CORNERS:
            if cell in ("TIEHI", "TIELO"):
                v, vdd = tie_level(cell, c), conditions(c)[2]
                ok = v > 0.9 * vdd if cell == "TIEHI" else v < 0.1 * vdd
                res.append((f"tie level {c}", ok, f"{v:.3f} V into {TIE_LOAD_OHM:.0f} Ohm"))
            else:
                s = sim(cell, c)
                res.append((f"extracted sim {c}", s.passed, s.summary()))
    return res


def main(argv=None) -> int:
    cells = (argv if argv is not None else sys.argv[1:]) or list(CELLS)
    failed = []
    for c in cells:
        steps = run(c)
        for step, ok, detail in steps:
            print(f"{c:8s} {step:22s} {'PASS' if ok else 'FAIL'}  {detail if not ok else ''}")
        if not all(ok for _, ok, _ in steps):
            failed.append(c)
    print(f"signoff: {len(cells) - len(failed)} of {len(cells)} cells passed"
          + (f", failed: {' '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    cli(main, cells=True)
