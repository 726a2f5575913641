"""The kit's KLayout DRC deck (sky130A_mr.drc) with FEOL, BEOL and off-grid on."""
from __future__ import annotations

import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

from ..tools import ToolError, pdk_file, tool


def drc(gds: Path, top: str, report: Path) -> dict[str, int]:
    """Run the kit deck on one cell: {rule category: count}. Empty = clean.

    The deck exits 0 even with violations, so the report database is counted.
    """
    deck = pdk_file("libs.tech/klayout/drc/sky130A_mr.drc")
    gds, report = Path(gds).resolve(), Path(report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    cp = subprocess.run([tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", "thr=1",
                         "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"],
                        capture_output=True, text=True, timeout=900)
    if not report.exists():
        raise ToolError(f"KLayout deck on {gds} wrote no report:\n{cp.stdout[-2000:]}\n{cp.stderr[-2000:]}")
    errs: dict[str, int] = {}
    for item in ET.parse(report).getroot().iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        errs[cat] = errs.get(cat, 0) + 1
    return errs
