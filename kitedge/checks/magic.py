"""Magic in batch: DRC with the full style, and extraction to SPICE."""
from __future__ import annotations

import json
import re
import subprocess
import tempfile
from pathlib import Path

from .. import proc
from ..tools import ToolError, pdk_file, tool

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

EXTRACT_TCL = r"""
gds read {gds}
load {top}
select top cell
extract path {work}
{unique}
extract all
ext2spice lvs
{parasitic}
ext2spice -p {work} -o {out}
quit -noprompt
"""


def extract(gds: Path, top: str, workdir: Path, parasitics: bool = False, unique: bool = False) -> Path:
    """Magic extraction to SPICE (lvs style; with parasitic capacitances if asked; with
    same-named disconnected pieces kept apart if `unique`, as sign-off LVS needs)."""
    gds = Path(gds).resolve()
    work = Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}{'.pex' if parasitics else ''}.spice"
    out.unlink(missing_ok=True)
    par = "ext2spice cthresh 0" if parasitics else ""
    cp = run_tcl(EXTRACT_TCL.format(gds=gds, top=top, work=work, out=out, parasitic=par,
                                    unique=UNIQUE if unique else ""), work)
    if not out.exists():
        raise ToolError(f"Magic extraction of {gds}:{top} wrote no netlist:\n{cp.stdout[-2000:]}")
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


EXTRACT_MANY_TCL = r"""
gds read {gds}
foreach top {{{tops}}} {{
  load $top
  select top cell
  extract path {work}
  {unique}
  extract all
  ext2spice lvs
  ext2spice -p {work} -o {work}/$top.spice
}}
quit -noprompt
"""


def extract_many(gds: Path, tops: list[str], workdir: Path) -> dict[str, Path]:
    """Several top cells of one GDS extracted (lvs style, `extract unique`) in one Magic
    session: {top: netlist}. Cheaper than a session each when many small variants are checked."""
    gds, work = Path(gds).resolve(), Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = {t: work / f"{t}.spice" for t in tops}
    for p in out.values():
        p.unlink(missing_ok=True)
    cp = run_tcl(EXTRACT_MANY_TCL.format(gds=gds, tops=" ".join(tops), work=work, unique=UNIQUE), work)
    missing = [t for t, p in out.items() if not p.exists()]
    if missing:
        raise ToolError(f"Magic extraction of {gds} wrote no netlist for {missing}:\n{cp.stdout[-2000:]}")
    return out
