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
    out = []
    for item in ET.parse(report).getroot().iter("item"):
        val = item.findtext("values/value") or ""
        xy = re.findall(r"-?\d+(?:\.\d+)?", val.split(":", 1)[-1])[:2]
        out.append(((item.findtext("category") or "?").strip("'"), item.findtext("cell") or "",
                    (float(xy[0]), float(xy[1])) if len(xy) == 2 else (0.0, 0.0)))
    return out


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
