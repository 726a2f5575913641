"""The kit's KLayout DRC decks.

drc():        sky130A_mr.drc with FEOL, BEOL and off-grid on (the sign-off deck).
drc_lydrc():  the kit's older sky130A.lydrc, which has a few FEOL rules sky130A_mr.drc lacks
              (licon.15 npc enclosure of poly licon, hvtp.3 hvtp enclosure of pfet gate);
              its FEOL switch is hard-coded off, so it runs from a run-time copy in
              build/klayout/ with only that switch turned on.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import proc
from ..tools import BUILD, ToolError, pdk_file, tool


def drc(gds: Path, top: str, report: Path) -> dict[str, int]:
    """Run the kit deck on one cell: {rule category: count}. Empty = clean.

    The deck exits 0 even with violations, so the report database is counted.
    """
    run_mr(gds, top, report)
    return _count(report)


def drc_items(gds: Path, top: str, report: Path) -> list[tuple[str, str, tuple[float, float]]]:
    """The kit deck on one cell, every marker: [(category, cell, first point in um)]."""
    run_mr(gds, top, report)
    return [(cat, cell, xy or (0.0, 0.0)) for cat, cell, xy in _items(report)]


def _items(report: Path) -> list[tuple[str, str, tuple[float, float] | None]]:
    """Every marker of a report database: (category, cell, first point in um or None)."""
    out = []
    for item in ET.parse(report).getroot().iter("item"):
        val = item.findtext("values/value") or ""
        xy = re.findall(r"-?\d+(?:\.\d+)?", val.split(":", 1)[-1])[:2]
        out.append(((item.findtext("category") or "?").strip("'"), item.findtext("cell") or "",
                    (float(xy[0]), float(xy[1])) if len(xy) == 2 else None))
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
    import klayout.db as db
    report = Path(report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    if ly.cell(SLOTS):
        ly.delete_cell(ly.cell(SLOTS).cell_index())
    slots = ly.create_cell(SLOTS)
    spans, y = [], 0.0
    for name in tops:
        c = ly.cell(name)
        if c is None:
            raise ToolError(f"drc_slots: no cell {name} in the layout")
        bb = c.dbbox()
        slots.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(-bb.left, y - bb.bottom))))
        spans.append((y, y + bb.height(), name))
        y += bb.height() + SLOT_GAP_UM
    gds = report.with_suffix(".gds")
    ly.write(str(gds))
    run_mr(gds, SLOTS, report)
    holds = {n: {ly.cell(i).name for i in ly.cell(n).called_cells()} for n in tops}
    res: dict[str, dict[str, int]] = {n: {} for n in tops}
    for cat, cell, xy in _items(report):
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


def run_mr(gds: Path, top: str, report: Path) -> None:
    """sky130A_mr.drc (feol, beol, offgrid on) on one cell of gds, writing `report`."""
    deck = pdk_file("libs.tech/klayout/drc/{pdk}_mr.drc")
    gds, report = Path(gds).resolve(), Path(report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    cp = proc.run([tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", "thr=1",
                   "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"],
                  where=report.parent)
    if not report.exists():
        raise ToolError(f"KLayout deck on {gds} wrote no report ({proc.exit_text(cp.returncode)}):\n"
                        f"{cp.stdout[-2000:]}\n{cp.stderr[-2000:]}")


def _count(report: Path) -> dict[str, int]:
    errs: dict[str, int] = {}
    for item in ET.parse(report).getroot().iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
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
    """sky130A.lydrc (FEOL on) on the top cell of gds: {rule category: count}."""
    deck = lydrc_deck()
    gds, report = Path(gds).resolve(), Path(report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    cp = proc.run([tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}",
                   "-rd", f"report={report}"], where=report.parent)
    if not report.exists():
        raise ToolError(f"sky130A.lydrc on {gds} wrote no report ({proc.exit_text(cp.returncode)}):\n"
                        f"{cp.stdout[-2000:]}\n{cp.stderr[-2000:]}")
    return _count(report)
