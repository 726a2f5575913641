"""The kit's KLayout DRC decks.

drc():        sky130A_mr.drc with FEOL, BEOL and off-grid on (the sign-off deck).
drc_lydrc():  the kit's older sky130A.lydrc, which has a few FEOL rules sky130A_mr.drc lacks
              (licon.15 npc enclosure of poly licon, hvtp.3 hvtp enclosure of pfet gate);
              its FEOL switch is hard-coded off, so it runs from a run-time copy in
              build/klayout/ with only that switch turned on.

A check that cannot run raises ToolError (never an empty, clean result): the GDS missing or
not readable, the top cell not in it or holding no shapes (read before KLayout starts: the
deck on an empty cell reports nothing), KLayout's non-zero exit (the decks exit 0 with
violations and 1 on a Ruby error), a report database that is missing, is not XML, names
another top cell, or holds a marker without a category or cell.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

from .. import proc
from ..tools import BUILD, ToolError, pdk_file, tool


def drc(gds: Path, top: str, report: Path) -> dict[str, int]:
    """Run the kit deck on one cell: {rule category: count}. Empty = clean.

    The deck exits 0 even with violations, so the report database is counted.
    """
    run_mr(gds, top, report)
    return _count(report, top)


def drc_items(gds: Path, top: str, report: Path) -> list[tuple[str, str, tuple[float, float]]]:
    """The kit deck on one cell, every marker: [(category, cell, first point in um)]."""
    run_mr(gds, top, report)
    out = []
    for cat, cell, xy in _items(report, top):
        if xy is None:
            raise ToolError(f"{report}: a '{cat}' marker in {cell} has no point to place it by")
        out.append((cat, cell, xy))
    return out


def read_gds(gds: Path, what: str = "GDS") -> db.Layout:
    """The layout of a GDS file; ToolError if it is missing or KLayout cannot read it
    (not a stream, cut short)."""
    gds = Path(gds)
    if not gds.is_file():
        raise ToolError(f"no {what} file {gds}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ToolError(f"KLayout cannot read {what} {gds}: {e}") from None
    return ly


def cell_with_shapes(ly: db.Layout, top: str, where: Path | str) -> db.Cell:
    """Cell `top` of `ly`; ToolError if there is no such cell or it holds no shapes
    (itself and below): a deck run on it would report nothing and pass."""
    c = ly.cell(top)
    if c is None:
        tops = [t.name for t in ly.top_cells()]
        raise ToolError(f"no cell {top} in {where} (its top cells: {', '.join(tops[:10]) or 'none'})")
    if c.bbox().empty():
        raise ToolError(f"cell {top} of {where} holds no shapes")
    return c


def _report_root(report: Path, top: str | None) -> ET.Element:
    """The root of a KLayout report database, after checking it is one and that its
    <top-cell> is `top` (None: any, but named)."""
    report = Path(report)
    if not report.is_file():
        raise ToolError(f"no KLayout report database {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ToolError(f"{report}: not a KLayout report database (XML: {e})") from None
    if root.tag != "report-database":
        raise ToolError(f"{report}: not a KLayout report database (root element <{root.tag}>)")
    got = (root.findtext("top-cell") or "").strip()
    if not got or (top is not None and got != top):
        raise ToolError(f"{report}: the report is of top cell '{got or 'none named'}', not {top}")
    if root.find("items") is None:
        raise ToolError(f"{report}: no <items> section (the report database is cut short)")
    return root


def _items(report: Path, top: str | None) -> list[tuple[str, str, tuple[float, float] | None]]:
    """Every marker of a report database: (category, cell, first point in um or None).
    A marker without a category or a cell is an error (it cannot be counted or placed)."""
    out = []
    for i, item in enumerate(_report_root(report, top).iter("item"), 1):
        cat = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        if not cat or not cell:
            raise ToolError(f"{report}: marker {i} has no {'category' if not cat else 'cell'}")
        val = item.findtext("values/value") or ""
        xy = re.findall(r"-?\d+(?:\.\d+)?", val.split(":", 1)[-1])[:2]
        out.append((cat, cell, (float(xy[0]), float(xy[1])) if len(xy) == 2 else None))
    return out


SLOTS = "KITEDGE_SLOTS"
SLOT_GAP_UM = 20.0      # between two placements: beyond every rule distance of the deck


def drc_slots(ly, tops: list[str], report: Path) -> tuple[dict[str, dict[str, int]], Path]:
    """The kit deck ONCE over many placements of one layout (its start-up, about 3 CPU-s,
    paid once): the cells `tops` stacked SLOT_GAP_UM apart under a KITEDGE_SLOTS top,
    written beside `report` (that GDS is returned: Magic checks the same file). Each
    marker goes to the placement it belongs to: reported in a top, to that top; in a cell
    placed inside tops (the deck is hierarchical), to every top holding that cell, as a
    run on each top alone would report it; in KITEDGE_SLOTS, by its position. Returns
    ({top: {rule category: count}}, gds)."""
    report = Path(report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    if ly.cell(SLOTS):
        ly.delete_cell(ly.cell(SLOTS).cell_index())
    slots = ly.create_cell(SLOTS)
    spans, y = [], 0.0
    for name in tops:
        c = cell_with_shapes(ly, name, "the layout given to drc_slots")
        bb = c.dbbox()
        slots.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(-bb.left, y - bb.bottom))))
        spans.append((y, y + bb.height(), name))
        y += bb.height() + SLOT_GAP_UM
    gds = report.with_suffix(".gds")
    ly.write(str(gds))
    run_mr(gds, SLOTS, report)
    holds = {n: {ly.cell(i).name for i in ly.cell(n).called_cells()} for n in tops}
    res: dict[str, dict[str, int]] = {n: {} for n in tops}
    for cat, cell, xy in _items(report, SLOTS):
        if cell in res:
            to = [cell]
        elif cell == SLOTS:
            to = [n for a, b, n in spans if xy and a - SLOT_GAP_UM / 2 <= xy[1] <= b + SLOT_GAP_UM / 2]
        else:
            to = [n for n in tops if cell in holds[n]]
        if not to:
            raise ToolError(f"{report}: a '{cat}' marker in {cell or 'no cell'} belongs to no placement")
        for n in to:
            res[n][cat] = res[n].get(cat, 0) + 1
    return res, gds


def _run_deck(deck: Path, gds: Path, report: Path, defs: list[str], what: str) -> None:
    """KLayout in batch on a kit deck; its report database written, or ToolError."""
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    cmd = [tool("klayout"), "-b", "-r", str(deck)]
    for d in defs:
        cmd += ["-rd", d]
    cp = proc.run(cmd, where=report.parent)
    tail = f"{cp.stdout[-2000:]}\n{cp.stderr[-2000:]}"
    if cp.returncode != 0:
        raise ToolError(f"{what} on {gds} ended with {proc.exit_text(cp.returncode)}:\n{tail}")
    if not report.exists():
        raise ToolError(f"{what} on {gds} wrote no report ({proc.exit_text(cp.returncode)}):\n{tail}")


def run_mr(gds: Path, top: str, report: Path) -> None:
    """sky130A_mr.drc (feol, beol, offgrid on) on one cell of gds, writing `report`."""
    deck = pdk_file("libs.tech/klayout/drc/{pdk}_mr.drc")
    tool("klayout")
    gds, report = Path(gds).resolve(), Path(report).resolve()
    cell_with_shapes(read_gds(gds), top, gds)
    _run_deck(deck, gds, report, [f"input={gds}", f"top_cell={top}", "thr=1", f"report={report}",
                                  "feol=1", "beol=1", "offgrid=1"], "KLayout deck sky130A_mr.drc")
    _report_root(report, top)


def _count(report: Path, top: str | None) -> dict[str, int]:
    errs: dict[str, int] = {}
    for cat, _cell, _xy in _items(report, top):
        errs[cat] = errs.get(cat, 0) + 1
    return errs


LYDRC_OFF = "FEOL    = false"


def lydrc_deck() -> Path:
    """Run-time copy of sky130A.lydrc with FEOL on (nothing else changed)."""
    src = pdk_file("libs.tech/klayout/drc/{pdk}.lydrc")
    text = src.read_text()
    if text.count(LYDRC_OFF) != 1:
        raise ToolError(f"{src}: expected exactly one '{LYDRC_OFF}' line to switch FEOL on; "
                        "the kit deck changed, update kitedge.checks.klayout_deck")
    out = BUILD / "klayout" / f"{src.stem}_feol.lydrc"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text.replace(LYDRC_OFF, "FEOL    = true"))
    tmp.replace(out)
    return out


def drc_lydrc(gds: Path, report: Path) -> dict[str, int]:
    """sky130A.lydrc (FEOL on) on the top cell of gds: {rule category: count}. The deck
    takes the layout's one top cell (it stops on a layout with several)."""
    deck = lydrc_deck()
    tool("klayout")
    gds, report = Path(gds).resolve(), Path(report).resolve()
    ly = read_gds(gds)
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise ToolError(f"sky130A.lydrc checks the one top cell of a GDS; {gds} has {len(tops)}: "
                        f"{', '.join(tops[:10])}")
    top = tops[0]
    cell_with_shapes(ly, top, gds)
    _run_deck(deck, gds, report, [f"input={gds}", f"report={report}"], "sky130A.lydrc")
    return _count(report, top)
