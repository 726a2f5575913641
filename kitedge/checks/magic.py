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

# Why a top cannot be checked or extracted, shared by DRC and extraction: not a cell of
# the GDS (Magic's `load` of an absent name makes a new empty cell, which checks clean and
# extracts to nothing), or, once loaded, holding neither paint nor a subcell (labels alone
# included). Returns "" for a top that can be checked; leaves it loaded.
UNCHECKABLE = r"""
proc kitedge_uncheckable {{top cells}} {{
    if {{[lsearch -exact $cells $top] < 0}} {{ return "{not_in_gds}" }}
    load $top
    select top cell
    select area
    set held [what -list]
    select clear
    if {{[llength [lindex $held 0]] == 0 && [llength [lindex $held 2]] == 0}} {{ return "{holds_nothing}" }}
    return ""
}}
"""

# A Tcl error anywhere ends Magic with status 1 and this line on stderr (in batch a failed
# script otherwise falls through to the prompt, reads end of input and exits 0).
SCRIPT_FAILED = "Magic script failed: "
ON_ERROR = r"""
}} err]}} {{
    puts stderr "%s$err"
    exit 1
}}
quit -noprompt
""" % SCRIPT_FAILED

# The per-top report (read by read_drc_report): a header line naming the top and its
# bounding box, one "<rule text>\t<error count>" line per rule Magic flags, and a last line
# "end\t<number of rule lines>". A top that cannot be checked (UNCHECKABLE) gets a header
# saying why and is not checked.
DRC_TCL = UNCHECKABLE + r"""
if {{[catch {{
gds read {gds}
set cells [cellname list allcells]
drc style drc(full)
if {{[drc list style] ne "drc(full)"}} {{ error "drc style is [drc list style], not drc(full)" }}
foreach top {{{tops}}} {{
    set fh [open {out}/$top.drc.txt w]
    set why [kitedge_uncheckable $top $cells]
    if {{$why ne ""}} {{
        puts $fh "cell\t$top\t$why"
        close $fh
        continue
    }}
    select top cell
    set bbox [box values]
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
    set res {{}}
    foreach {{why boxes}} [drc listall why] {{ lappend res [format "%s\t%d" $why [llength $boxes]] }}
    puts $fh "cell\t$top\tbbox\t$bbox"
    foreach r $res {{ puts $fh $r }}
    puts $fh "end\t[llength $res]"
    close $fh
}}""" + ON_ERROR


def script_failure(cp: subprocess.CompletedProcess) -> str | None:
    """The reason a script of ours gave for stopping Magic (ON_ERROR), or None."""
    m = re.search("^" + re.escape(SCRIPT_FAILED) + "(.*)$", cp.stderr, re.M)
    return m.group(1) if m else None


def run_tcl(script: str, cwd: Path) -> subprocess.CompletedProcess:
    """Magic in batch on `script` (written to cwd/run.tcl). Bounded by the script's work,
    not by a clock; a Magic killed by a signal raises proc.ToolDied naming the folder."""
    rc = pdk_file("libs.tech/magic/{pdk}.magicrc")
    tcl = Path(cwd).resolve() / "run.tcl"
    tcl.write_text(script)
    return proc.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                    where=Path(cwd).resolve(), cwd=cwd)


GROW = "box grow c 2um"

# The first record of a GDSII stream: HEADER (record length 6, type 0x00, data type 0x02).
GDS_HEADER = b"\x00\x06\x00\x02"
# Magic's GDS reader reports a damaged stream on stderr (e.g. 'Error while reading cell
# "X" (byte position 2000): Unexpected EOF.') and carries on with what it read: `gds read`
# itself returns no error, so the message is what tells a truncated file. The same prefix
# carries the reader's warnings ('... : Warning:  Cell kitedge_TAP boundary was
# redefined.', a flattened TAP whose prBoundary and areaid.standardc both set the cell's
# boundary): those are not damage.
GDS_READ_ERROR = "Error while reading"
GDS_READ_WARNING = ": Warning:"


def gds_read_errors(stderr: str) -> list[str]:
    """The lines of Magic's stderr that say its GDS reader met a damaged stream."""
    return [ln for ln in stderr.splitlines() if GDS_READ_ERROR in ln and GDS_READ_WARNING not in ln]


# what a report's header says of a top that was not checked
NOT_IN_GDS = "not in the GDS"
HOLDS_NOTHING = "holds no shapes"


class DrcReportError(ToolError):
    """A Magic DRC report that is missing, truncated, or has a line that does not parse, or
    a top that was not checked. From drc_many: `unchecked` {top: why} (NOT_IN_GDS,
    HOLDS_NOTHING, or the report's fault) and `checked` {top: {rule text: count}} of the
    others, so that a caller that knows why a cell holds nothing in Magic can say so."""

    def __init__(self, msg: str, unchecked: dict[str, str] | None = None,
                 checked: dict[str, dict[str, int]] | None = None):
        super().__init__(msg)
        self.unchecked = unchecked or {}
        self.checked = checked or {}


class TopNotChecked(DrcReportError):
    """The report's header says its top was not checked (`why`: NOT_IN_GDS or HOLDS_NOTHING)."""

    def __init__(self, msg: str, top: str, why: str):
        super().__init__(msg)
        self.top, self.why = top, why


def gds_input(gds: Path, what: str = "Magic DRC", error=ToolError) -> Path:
    """`gds`, resolved, if it is a file that starts as a GDSII stream; else `error` naming
    `what` ran on it. Magic's `gds read` of a missing or non-GDS file prints a message and
    reads nothing, and a DRC or an extraction of nothing is clean."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise error(f"{what}: no GDS file {gds}")
    with gds.open("rb") as f:
        head = f.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise error(f"{what}: {gds} is not a GDSII stream (it starts {head!r}, "
                    f"not the HEADER record {GDS_HEADER!r})")
    return gds


def read_drc_report(path: Path, top: str) -> dict[str, int]:
    """One top's report as DRC_TCL writes it: {rule text: error count}, {} when clean.
    The header must name `top` with its box and the last line must count the rule lines
    above it: a report cut short, a line that does not parse, or a top that was not checked
    (absent from the GDS, or empty) raises DrcReportError naming the file and the line."""
    path = Path(path)
    if not path.is_file():
        raise DrcReportError(f"Magic DRC of {top} wrote no report {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise DrcReportError(f"{path}: empty Magic DRC report for {top} (Magic stopped before writing it)")
    head = lines[0].split("\t")
    if len(head) < 3 or head[0] != "cell" or head[1] != top:
        raise DrcReportError(f"{path}:1: not a Magic DRC report header for {top}: {lines[0]!r}")
    if head[2] in (NOT_IN_GDS, HOLDS_NOTHING) and len(head) == 3:
        raise TopNotChecked(f"{path}: {top} was not checked: {head[2]}", top, head[2])
    if head[2] != "bbox":
        raise DrcReportError(f"{path}:1: not a Magic DRC report header for {top}: {lines[0]!r}")
    box = head[3].split() if len(head) == 4 else []
    if len(box) != 4 or not all(re.fullmatch(r"-?\d+", v) for v in box):
        raise DrcReportError(f"{path}:1: {top}: bounding box does not parse: {lines[0]!r}")
    x0, y0, x1, y1 = map(int, box)
    if x1 <= x0 or y1 <= y0:
        raise DrcReportError(f"{path}:1: {top}: empty bounding box {box}")
    last = lines[-1].split("\t")
    if len(last) != 2 or last[0] != "end" or not last[1].isdigit():
        raise DrcReportError(f"{path}:{len(lines)}: Magic DRC report for {top} cut short "
                             f"(no 'end' line; last line {lines[-1]!r})")
    body = lines[1:-1]
    if int(last[1]) != len(body):
        raise DrcReportError(f"{path}: Magic DRC report for {top} holds {len(body)} rule lines, "
                             f"its 'end' line says {last[1]}")
    errs: dict[str, int] = {}
    for i, line in enumerate(body, 2):
        why, sep, n = line.rpartition("\t")
        if not sep or not why.strip() or not n.isdigit() or int(n) < 1:
            raise DrcReportError(f"{path}:{i}: Magic DRC report line for {top} does not parse "
                                 f"(expected '<rule>\\t<count>'): {line!r}")
        errs[why] = errs.get(why, 0) + int(n)
    return errs


def drc_many(gds: Path, tops: list[str], workdir: Path | None = None,
             grow: bool = True) -> dict[str, dict[str, int]]:
    """Magic drc(full) on each of `tops` of one GDS, every one loaded on its own, in one
    session (the tech file is read once): {top: {rule text: error count}}. Empty = clean.
    grow=False checks the cell's own box only (the rule patterns of confirm_rules, drawn
    to the cell's edge on purpose).

    A check that cannot run raises ToolError: the GDS missing or not a GDSII stream, Magic's
    reader reporting a damaged stream, a top that is not a cell of the GDS or holds no
    shapes, Magic's non-zero exit, a report missing or not parsing (read_drc_report)."""
    if not tops:
        raise ToolError(f"Magic DRC of {gds}: no top cell asked")
    tool("magic")                                   # a missing tool or kit is named first
    pdk_file("libs.tech/magic/{pdk}.magicrc")
    gds = gds_input(gds)
    work = Path(workdir or tempfile.mkdtemp(prefix="magicdrc_")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for t in tops:
        (work / f"{t}.drc.txt").unlink(missing_ok=True)
    cp = run_tcl(DRC_TCL.format(gds=gds, tops=" ".join(tops), out=work, grow=GROW if grow else "",
                                not_in_gds=NOT_IN_GDS, holds_nothing=HOLDS_NOTHING), work)
    if script_failure(cp):
        raise ToolError(f"Magic DRC of {gds}: {script_failure(cp)} (run folder {work})")
    tail = f"{cp.stdout[-2000:]}\n{cp.stderr[-2000:]}"
    if cp.returncode != 0:
        raise ToolError(f"Magic DRC of {gds} ended with {proc.exit_text(cp.returncode)} (run folder {work}):\n{tail}")
    bad = gds_read_errors(cp.stderr)
    if bad:
        raise ToolError(f"Magic could not read {gds} whole: " + "; ".join(bad[:5]))
    res, unchecked, msgs = {}, {}, []
    for t in tops:
        try:
            res[t] = read_drc_report(work / f"{t}.drc.txt", t)
        except TopNotChecked as e:
            unchecked[t] = e.why
            msgs.append(str(e))
        except DrcReportError as e:
            unchecked[t] = str(e)
            msgs.append(str(e))
    if unchecked:
        raise DrcReportError(f"Magic DRC of {gds}: {len(unchecked)} of {len(tops)} tops not checked:\n"
                             + "\n".join(msgs[:10]) + (f"\n... and {len(msgs) - 10} more" if len(msgs) > 10 else "")
                             + f"\n{tail}", unchecked, res)
    return res


def drc(gds: Path, top: str, workdir: Path | None = None) -> dict[str, int]:
    """Magic drc(full) on one cell of a GDS: {rule text: error count}. Empty = clean."""
    return drc_many(gds, [top], workdir)[top]


# `extract unique`: two pieces that are not connected but carry the same label (a pin
# drawn on li1 and on met1 whose joining mcon is missing) are otherwise merged by name in
# the netlist, and LVS passes a cell whose pin is in two parts; with it, the second piece
# becomes a port <name>_uq0 and LVS fails (tests/test_damage.py, XOR2's Y).
UNIQUE = "extract unique"

# Every extraction first confirms that the top can be extracted (UNCHECKABLE); a Tcl error
# ends the session (ON_ERROR). The LVS extraction then makes the port order the layout
# carries (kitedge.cells.ports: a property on each pin text) Magic's port indices: every
# port first moved past the carried ones, then the carried ports numbered 0, 1, ... in
# order, so the .subckt line lists them in the layout's order (without it, Magic numbers
# ports in the order it reads the texts, which follows KLayout's layer order, not the cell's).
EXTRACT_ONE = r"""
  set why [kitedge_uncheckable $top $cells]
  if {{$why ne ""}} {{ error "cell $top $why" }}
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

EXTRACT_TCL = UNCHECKABLE + r"""
if {{[catch {{
gds read {gds}
set cells [cellname list allcells]
foreach {{top out order}} {{{jobs}}} {{""" + EXTRACT_ONE + "}}" + ON_ERROR


class ExtractionError(ToolError):
    """An extraction that could not be made as asked (no such top cell, a cell of nothing,
    a port order Magic did not take)."""


def _extract(gds: Path, jobs: list[tuple[str, Path, list[str]]], work: Path, parasitics: bool,
             unique: bool) -> None:
    """One Magic session extracting each (top, netlist, carried port order) of one GDS."""
    gds_input(gds, "Magic extraction", ExtractionError)
    for _, out, _ in jobs:
        out.unlink(missing_ok=True)
    spec = " ".join("{%s} {%s} {%s}" % (t, o, " ".join(order)) for t, o, order in jobs)
    cp = run_tcl(EXTRACT_TCL.format(gds=gds, jobs=spec, work=work, unique=UNIQUE if unique else "",
                                    parasitic="ext2spice cthresh 0" if parasitics else "",
                                    not_in_gds=NOT_IN_GDS, holds_nothing=HOLDS_NOTHING), work)
    if script_failure(cp):
        raise ExtractionError(f"Magic extraction of {gds}: {script_failure(cp)} (in {work})")
    damaged = gds_read_errors(cp.stderr)
    if damaged:
        raise ExtractionError(f"Magic extraction of {gds}: the GDS reader met a damaged stream: "
                              + "; ".join(damaged[:3]))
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
    gds_input(gds, "Magic extraction", ExtractionError)
    order = lvs_order(gds, top) if unique else []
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
    gds_input(gds, "Magic extraction", ExtractionError)
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(gds))
        orders = {t: ports.carried(ly, t) if ly.cell(t) else [] for t in tops}
    except RuntimeError as e:             # KLayout's reader: a file that is not a layout
        raise ExtractionError(f"{gds} does not read as a layout: {e}") from None
    except ports.PortError as e:
        raise ExtractionError(f"{gds}: {e}") from None
    _extract(gds, [(t, out[t], orders[t]) for t in tops], work, False, True)
    return out
