"""Batch DRC/extraction of many small test cells: one Magic session, one KLayout run.

Test cells are top-level children of one `top` cell, placed apart. Magic checks each
child cell by name (one session loads the GDS once); the KLayout deck runs once on
`top` and each marker is mapped back to the child whose placed bbox holds it.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

from . import klayout_deck
from .magic import gds_read_errors, run_tcl
from ..tools import ToolError, exit_text

# Each cell must be in the GDS before it is loaded (Magic's `load` of an absent name makes
# a new, empty cell, which checks clean); a Tcl error ends Magic with status 1.
MAGIC_TCL = r"""
if {{[catch {{
gds read {gds}
set all [cellname list allcells]
foreach c {{{cells} {extract}}} {{
    if {{[lsearch -exact $all $c] < 0}} {{ error "no cell $c in the GDS" }}
}}
drc style drc(full)
set fh [open {out} w]
foreach c {{{cells}}} {{
    load $c
    select top cell
    drc check
    drc catchup
    foreach {{why boxes}} [drc listall why] {{ puts $fh "$c\t$why\t[llength $boxes]" }}
    puts $fh "$c\t__done__\t0"
}}
close $fh
foreach c {{{extract}}} {{
    load $c
    extract path {work}
    extract all
    ext2spice lvs
    ext2spice -p {work} -o {work}/$c.spice
}}
}} err]}} {{
    puts stderr "Magic batch failed: $err"
    exit 1
}}
quit -noprompt
"""


def magic_batch(gds: Path, cells: list[str], work: Path, extract: list[str] = ()) -> dict[str, dict[str, int]]:
    """Magic drc(full) of each named cell: {cell: {why: count}}; netlists to work/<cell>.spice."""
    gds, work = Path(gds).resolve(), Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / "magic_drc.txt"
    out.unlink(missing_ok=True)
    if not gds.is_file():
        raise ToolError(f"Magic batch: no GDS file {gds}")
    cp = run_tcl(MAGIC_TCL.format(gds=gds, out=out, work=work, cells=" ".join(cells),
                                  extract=" ".join(extract)), work)
    damaged = gds_read_errors(cp.stderr)
    if cp.returncode != 0 or damaged:
        raise ToolError(f"Magic batch on {gds} ({exit_text(cp.returncode)}): "
                        f"{'; '.join(damaged[:3]) or cp.stderr[-2000:]}")
    res: dict[str, dict[str, int]] = {}
    done = set()
    for line in out.read_text().splitlines() if out.exists() else []:
        c, why, n = line.split("\t")
        if why == "__done__":
            done.add(c)
        else:
            res.setdefault(c, {})[why] = res.setdefault(c, {}).get(why, 0) + int(n)
    missing = [c for c in cells if c not in done] + [c for c in extract if not (work / f"{c}.spice").exists()]
    if missing:
        raise ToolError(f"Magic did not check {missing[:5]}...:\n{cp.stdout[-2000:]}\n{cp.stderr[-2000:]}")
    return {c: res.get(c, {}) for c in cells}


NUM = re.compile(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)")


def klayout_batch(gds: Path, top: str, places: dict[str, db.DBox], report: Path) -> dict[str, dict[str, int]]:
    """Kit deck once on `top`; each marker is charged to the test cell(s) it belongs to.

    The deck runs hierarchically and reports a marker in the cell where it arises, in
    that cell's coordinates: a marker in a test cell (or below it) is charged to every
    test cell holding that cell; a marker in `top` itself is mapped by location to the
    place (um box) containing it. A marker without a category, or one that belongs to no
    test cell, raises ToolError (never charged to nobody)."""
    klayout_deck.drc(gds, top, report)
    ly = db.Layout()
    ly.read(str(gds))
    holders: dict[str, list[str]] = {}
    for name in places:
        c = ly.cell(name)
        for ci in [c.cell_index()] + list(c.called_cells()):
            holders.setdefault(ly.cell(ci).name, []).append(name)
    res: dict[str, dict[str, int]] = {k: {} for k in places}
    for item in ET.parse(report).getroot().iter("item"):
        cat = (item.findtext("category") or "").strip("'")
        if not cat:
            raise ToolError(f"{report}: a marker without a category")
        cell = (item.findtext("cell") or top).split(":")[0]
        if cell != top:
            owners = holders.get(cell)
        else:
            text = " ".join(v.text or "" for v in item.iter("value"))
            pts = [db.DPoint(float(a), float(b)) for a, b in NUM.findall(text)]
            owners = [k for k, b in places.items() if pts and all(b.contains(p) for p in pts)][:1]
        if not owners:
            raise ToolError(f"{report}: a '{cat}' marker in {cell} belongs to no test cell")
        for o in owners:
            res.setdefault(o, {})
            res[o][cat] = res[o].get(cat, 0) + 1
    return res
