"""reports/detector_cost.md: what the metastability detector costs, read from the views and
reports of the cell without it (a base commit) and with it (the working tree).

* the committed table is what kitedge.checks.detector_cost writes now;
* every figure it reads is found, or the run fails: a Liberty without the area, a pin without
  its capacitance, a report without its row or section, a schematic without the cell;
* a ratio is with / without, not the reverse (unequal inputs, both orders).
"""
from __future__ import annotations

import re

import pytest

from kitedge.checks import detector_cost as DC
from kitedge.tools import REPO


def _base() -> str:
    m = re.search(r"--base (\S+)", DC.OUT.read_text())
    assert m, "reports/detector_cost.md names no base commit"
    return m.group(1)


def test_report_is_fresh():
    """The committed table equals one rendered now from the working tree and the base commit
    it names (the HEAD it names is the commit it was made on, so it is taken from the file)."""
    text = DC.OUT.read_text()
    head = re.search(r"working tree at `(\w+)`", text).group(1)
    base = _base()
    fresh = DC.render(base, DC.figures(DC.reader(None)), DC.figures(DC.reader(base)), head)
    assert fresh == text, "reports/detector_cost.md is stale: run python -m kitedge.checks.detector_cost"


def _damaged(path: str, sub):
    good = DC.reader(None)

    def read(p):
        t = good(p)
        return sub(t) if p == path else t
    return read


@pytest.mark.parametrize("path,sub", [
    (DC.LIB, lambda t: re.sub(r'(cell \("kitedge_RZ2DFFS"\) \{\n\s*)area : [^;]+;', r"\1", t, count=1)),
    (DC.LIB, lambda t: t.replace('cell ("kitedge_RZ2DFF")', 'cell ("kitedge_RZ2DFX")')),
    (DC.LEF, lambda t: t.replace("MACRO kitedge_RZ2DFFS\n", "MACRO kitedge_XX\n")),
    (DC.BANK, lambda t: t.replace("| RZ2DFF (extracted) |", "| RZ2DFF |")),
    (DC.BANK, lambda t: t.replace("## Energy per cycle at 10 % data activity", "## Energy")),
    (DC.MC, lambda t: t.replace("| guarded window, FO4 |", "| window |")),
    (DC.MC, lambda t: re.sub(r"(\| false-error margin mean / sigma \(aim >= 6\) \| )[\d.]+", r"\1n/a", t)),
    ("schematics/RZ2DFF.spice", lambda t: re.sub(r"(?m)^X\S*\s.*\n", "", t)),
], ids=["no-area", "no-cell", "no-macro", "no-bank-row", "no-activity-section", "no-window-row",
        "unparsed-margin", "no-devices"])
def test_missing_figure_fails(path, sub):
    """A file that lost the figure the table reads is an error, not a blank or a zero."""
    read = _damaged(path, sub)
    assert read(path) != DC.reader(None)(path), "the damage changed nothing: the case tests nothing"
    with pytest.raises(DC.ReportFormatError):
        DC.figures(read)


def test_ratio_is_with_over_without():
    """Unequal inputs in both orders: the last column is with / without."""
    now, was = DC.figures(DC.reader(None)), DC.figures(DC.reader(_base()))
    a, b = was["cells"]["RZ2DFF"]["area"], now["cells"]["RZ2DFF"]["area"]
    assert a != b
    row = next(ln for ln in DC.render("x", now, was, "y").splitlines() if "| RZ2DFF | area" in ln)
    assert row.endswith(f"| {b / a:.2f}x |")
    row2 = next(ln for ln in DC.render("x", was, now, "y").splitlines() if "| RZ2DFF | area" in ln)
    assert row2.endswith(f"| {a / b:.2f}x |")
    assert f"| {a:.2f} | {b:.2f} |" in row and f"| {b:.2f} | {a:.2f} |" in row2
