"""Magic in batch: DRC with the full style, and extraction to SPICE."""
from __future__ import annotations

import json
import re
import subprocess
import tempfile
from pathlib import Path

from .. import proc
from ..cells import ports
from ..tools import ToolError, exit_text, pdk_file, tool
from .extracted import subckt_ports

DRC_TCL = r"""
gds read {gds}
drc style drc(full)
foreach top {{{tops}}} {{
    load $top
    # Right after `load` a single check can miss errors at the cell's edge (seen with a
    # 0.835 um nwell): check twice, on a box grown beyond the cell (drc_many's grow).
    select top cell
    {grow}
    drc check
    drc catchup
    select top cell
    {grow}
    drc check
    drc catchup
    select top cell
    set fh [open {out}/$top.drc.txt w]
    set res {{}}
    foreach {{why boxes}} [drc listall why] {{ lappend res [list $why [llength $boxes]] }}
    puts $fh [join [lmap r $res {{format "%s\t%d" [lindex $r 0] [lindex $r 1]}}] "\n"]
    close $fh
}}
quit -noprompt
"""


def run_tcl(script: str, cwd: Path) -> subprocess.CompletedProcess:
    """Magic in batch on `script` (written to cwd/run.tcl). Bounded by the script's work,
    not by a clock; a Magic killed by a signal raises proc.ToolDied naming the folder."""
    rc = pdk_file("libs.tech/magic/{pdk}.magicrc")
    tcl = Path(cwd).resolve() / "run.tcl"
    tcl.write_text(script)
    return proc.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                    where=Path(cwd).resolve(), cwd=cwd)


GROW = "box grow c 2um"


def drc_many(gds: Path, tops: list[str], workdir: Path | None = None,
             grow: bool = True) -> dict[str, dict[str, int]]:
    """Magic drc(full) on each of `tops` of one GDS, every one loaded on its own, in one
    session (the tech file is read once): {top: {rule text: error count}}. Empty = clean.
    grow=False checks the cell's own box only (the rule patterns of confirm_rules, drawn
    to the cell's edge on purpose)."""
    gds = Path(gds).resolve()
    work = Path(workdir or tempfile.mkdtemp(prefix="magicdrc_")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for t in tops:
        (work / f"{t}.drc.txt").unlink(missing_ok=True)
    cp = run_tcl(DRC_TCL.format(gds=gds, tops=" ".join(tops), out=work, grow=GROW if grow else ""), work)
    res = {}
    for t in tops:
        out = work / f"{t}.drc.txt"
        if not out.exists():
            raise ToolError(f"Magic DRC of {gds}:{t} wrote no report:\n{cp.stdout[-2000:]}\n{cp.stderr[-2000:]}")
        errs: dict[str, int] = {}
        for line in out.read_text().splitlines():
            if line.strip():
                why, n = line.rsplit("\t", 1)
                errs[why] = errs.get(why, 0) + int(n)
        res[t] = errs
    return res


def drc(gds: Path, top: str, workdir: Path | None = None) -> dict[str, int]:
    """Magic drc(full) on one cell of a GDS: {rule text: error count}. Empty = clean."""
    return drc_many(gds, [top], workdir)[top]


# `extract unique`: two pieces that are not connected but carry the same label (a pin
# drawn on li1 and on met1 whose joining mcon is missing) are otherwise merged by name in
# the netlist, and LVS passes a cell whose pin is in two parts; with it, the second piece
# becomes a port <name>_uq0 and LVS fails (tests/test_damage.py, XOR2's Y).
UNIQUE = "extract unique"

# Every extraction first confirms that the top cell is in the GDS (Magic's `load` of a
# name it does not know makes a new, empty cell, whose extraction is a netlist of nothing)
# and that it holds shapes; any Tcl error ends the session with a line the caller reads.
# The LVS extraction then makes the port order the layout carries (kitedge.cells.ports:
# a property on each pin text) Magic's port indices: every port first moved past the
# carried ones, then the carried ports numbered 0, 1, ... in order, so the .subckt line
# lists them in the layout's order (without it, Magic numbers ports in the order it reads
# the texts, which follows KLayout's layer order, not the cell's).
EXTRACT_ONE = r"""
  if {{[lsearch -exact [cellname list allcells] $top] < 0}} {{ error "no cell $top in the GDS" }}
  load $top
  select top cell
  # an empty cell's box is Magic's 1 x 1 placeholder
  foreach {{x1 y1 x2 y2}} [box values] break
  if {{($x2 - $x1) * ($y2 - $y1) <= 1}} {{ error "cell $top holds no shapes" }}
  if {{[llength $order]}} {{
    set names {{}}
    for {{set i [port first]}} {{$i >= 0}} {{set i [port $i next]}} {{ lappend names [port $i name] }}
    set k 1000
    foreach n [lsort -unique $names] {{ port $n index [incr k] }}
    set k -1
    foreach n $order {{
      if {{[lsearch -exact $names $n] < 0}} {{ error "carried port $n is not a port of $top in Magic" }}
      port $n index [incr k]
    }}
  }}
  extract path {work}
  {unique}
  extract all
  ext2spice lvs
  {parasitic}
  ext2spice -p {work} -o $out
"""

EXTRACT_TCL = r"""
gds read {gds}
if {{[catch {{
  foreach {{top out order}} {{{jobs}}} {{""" + EXTRACT_ONE + r"""  }}
}} err]}} {{ puts "KITEDGE_ERROR: $err" }}
quit -noprompt
"""


class ExtractionError(ToolError):
    """An extraction that could not be made as asked (no such top cell, a cell of nothing,
    a port order Magic did not take)."""


def _extract(gds: Path, jobs: list[tuple[str, Path, list[str]]], work: Path, parasitics: bool,
             unique: bool) -> None:
    """One Magic session extracting each (top, netlist, carried port order) of one GDS."""
    if not gds.is_file():
        raise ExtractionError(f"Magic extraction: no GDS file {gds}")
    for _, out, _ in jobs:
        out.unlink(missing_ok=True)
    spec = " ".join("{%s} {%s} {%s}" % (t, o, " ".join(order)) for t, o, order in jobs)
    cp = run_tcl(EXTRACT_TCL.format(gds=gds, jobs=spec, work=work, unique=UNIQUE if unique else "",
                                    parasitic="ext2spice cthresh 0" if parasitics else ""), work)
    err = re.search(r"^KITEDGE_ERROR: (.*)$", cp.stdout, re.M)
    if err:
        raise ExtractionError(f"Magic extraction of {gds}: {err.group(1)} (in {work})")
    if cp.returncode != 0:
        raise ExtractionError(f"Magic extraction of {gds} {exit_text(cp.returncode)} in {work}:\n"
                              f"{cp.stdout[-2000:]}\n{cp.stderr[-2000:]}")
    for top, out, order in jobs:
        if not out.exists():
            raise ExtractionError(f"Magic extraction of {gds}:{top} wrote no netlist:\n{cp.stdout[-2000:]}")
        try:
            got = subckt_ports(out, top)
        except ValueError as e:             # a netlist of no device: Magic wrote no .subckt
            raise ExtractionError(f"Magic extraction of {gds}:{top}: {e}") from None
        # the carried ports first, in order; a carried port may be absent when the layout
        # joins it to another (the TAP's VPWR is one net with VPB): LVS judges the names
        present = [p for p in order if p in got]
        if got[:len(present)] != present:
            raise ExtractionError(f"Magic extraction of {gds}:{top}: ports {got}, the layout carries "
                                  f"the order {order}")


def lvs_order(gds: Path, top: str) -> list[str]:
    """The port order the layout carries (kitedge.cells.ports); [] if none."""
    try:
        return ports.carried_in(gds, top)
    except ports.PortError as e:
        raise ExtractionError(f"{gds}: {e}") from None


def extract(gds: Path, top: str, workdir: Path, parasitics: bool = False, unique: bool = False) -> Path:
    """Magic extraction to SPICE (lvs style; with parasitic capacitances if asked; with
    same-named disconnected pieces kept apart if `unique`, as sign-off LVS needs, and then
    with the port order the layout carries). The parasitic netlists that characterization
    reads keep Magic's own order: their benches connect ports by name."""
    gds = Path(gds).resolve()
    work = Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}{'.pex' if parasitics else ''}.spice"
    order = lvs_order(gds, top) if unique and gds.is_file() else []
    _extract(gds, [(top, out, order)], work, parasitics, unique)
    canonical_caps(out)
    return out


def canonical_caps(sp: Path) -> None:
    """Sort each run of parasitic capacitor lines by their nets and value, in place (the
    names C0, C1, ... stay where they were).

    Magic writes the same capacitors in an order that changes from run to run (three
    extractions of LATCHP: three orders of the same 50 lines; every other line equal). The
    order follows its memory layout: with address randomisation off the order repeats.
    ngspice sums in netlist order, so the simulated figures then differ in the 6th-7th
    digit (LATCHP tt: 147 of 1268 measurements), and a Liberty figure printed to 6 digits
    that sits on a rounding boundary flips (D&G&Q leakage 0.402318 / 0.402319). Sorted,
    one layout gives one netlist and one set of figures."""
    lines = sp.read_text().splitlines()
    cap = re.compile(r"^C\d+\s")
    i = 0
    while i < len(lines):
        if not cap.match(lines[i]):
            i += 1
            continue
        j = i
        while j < len(lines) and cap.match(lines[j]):
            j += 1
        names = [l.split(None, 1)[0] for l in lines[i:j]]       # kept in place: C0, C1, ...
        body = sorted(l.split(None, 1)[1] for l in lines[i:j])
        lines[i:j] = [f"{n} {b}" for n, b in zip(names, body)]
        i = j
    sp.write_text("\n".join(lines) + "\n")


def extract_many(gds: Path, tops: list[str], workdir: Path) -> dict[str, Path]:
    """Several top cells of one GDS extracted (lvs style, `extract unique`, each in the port
    order it carries) in one Magic session: {top: netlist}. Cheaper than a session each
    when many small variants are checked."""
    gds, work = Path(gds).resolve(), Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = {t: work / f"{t}.spice" for t in tops}
    if not gds.is_file():
        raise ExtractionError(f"Magic extraction: no GDS file {gds}")
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    try:
        orders = {t: ports.carried(ly, t) if ly.cell(t) else [] for t in tops}
    except ports.PortError as e:
        raise ExtractionError(f"{gds}: {e}") from None
    _extract(gds, [(t, out[t], orders[t]) for t in tops], work, False, True)
    return out
