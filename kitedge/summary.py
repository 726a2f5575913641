"""The library's headline figures, gathered from the generated reports -> reports/summary.md.

    python -m kitedge.summary [--out FILE] [--check]

Every figure here is read from a report (or Liberty file) that a named command generates:
the README quotes none by hand, it links this file and the reports. Nothing is measured
here; each section names its source and the command that regenerates it. --check: exit 1
if the committed summary differs from a fresh one (the test does the same).
The release notes (kitedge.release) are made from the same sections.
"""
from __future__ import annotations

import argparse
import re
from pathlib import Path

from .tools import REPO, cli

REPORTS = REPO / "reports"
OUT = REPORTS / "summary.md"


class ReportFormatError(ValueError):
    """A report no longer has the table or line the summary reads."""


# ------------------------------------------------------------------ reading reports
def _read(name: str) -> str:
    p = REPORTS / name
    if not p.exists():
        raise ReportFormatError(f"reports/{name} is missing")
    return p.read_text()


def _num(s: str) -> float | None:
    m = re.match(r"^-?[\d.]+", s.replace("**", "").strip())
    return float(m.group(0)) if m else None


def _span(vals: list[float], fmt="{:.2f}") -> str:
    return f"{fmt.format(min(vals))}-{fmt.format(max(vals))}x"


# ------------------------------------------------------------------ sections
def kit_sections() -> list[str]:
    src = "reports/kit_compare.md (`make kitcompare`)"
    area = _raw_rows("kit_compare.md", "Area, width, transistors")   # cell, kit cell, ours, kit, ratio, ...
    logic = [r for r in area if not r[0].startswith(("FILL", "TAP"))]
    L = ["## Against sky130_fd_sc_hd (Liberty against the kit's Liberty)", "",
         f"Source: {src}. Area from our prBoundary (4.08 um rows) and the kit's (2.72 um rows); delays "
         "at 0.1 ns input slew and 5 fF, 50-50 %.", "",
         "| figure | value |", "|---|---|",
         f"| area ours / kit, {len(logic)} cells with devices | {_span([_num(r[4]) for r in logic])} |"]
    for r in area:
        if r[0] in ("INV_X1", "DFF"):
            L.append(f"| area {r[0]} / {r[1]} | {r[2]} / {r[3]} um² = {r[4]}x |")
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        # each row has four 'ratio' columns: read them by position
        rat = []
        for r in _raw_rows("kit_compare.md", f"Key arc at {corner} (0.1 ns, 5 fF), ps"):
            rat += [_num(r[4]), _num(r[7])]           # delay rise ratio, delay fall ratio
        L.append(f"| key-arc delay ours / kit at {corner}, {len(rat) // 2} cells, rise and fall | {_span(rat)} |")
    leak = _raw_rows("kit_compare.md", "Input capacitance (key-arc input pin, fF) and leakage (nW)")
    lr = [(r[0], _num(r[4]), _num(r[5]), _num(r[6])) for r in leak if _num(r[6]) not in (None, 0.0)]
    L.append(f"| leakage ours / kit at tt, average over states, {len(lr)} cells that leak | "
             f"{_span([x[3] for x in lr], '{:.0f}')} |")
    for c, ours, kit, ratio in lr:
        if c == "INV_X1":
            L.append(f"| leakage INV_X1 / inv_1 at tt | {ours} / {kit} nW = {ratio:.0f}x |")
    return L + [""]


def _raw_rows(name: str, heading: str) -> list[list[str]]:
    """A table's rows as lists (for tables that repeat a column name)."""
    md = _read(name).splitlines()
    try:
        i = next(k for k, l in enumerate(md) if l.lstrip("#").strip() == heading and l.startswith("#"))
    except StopIteration:
        raise ReportFormatError(f"reports/{name}: no table under '{heading}'") from None
    while i < len(md) and not md[i].startswith("|"):
        i += 1
    rows = []
    i += 2
    while i < len(md) and md[i].startswith("|"):
        rows.append([c.strip() for c in md[i].strip("|").split("|")])
        i += 1
    if not rows:
        raise ReportFormatError(f"reports/{name}: empty table under '{heading}'")
    return rows


def razor_sections() -> list[str]:
    from .checks.kit_compare import arc_figures, read_lib
    L = ["## Razor II", "",
         "Source: lib/kitedge_*.lib (`make views`; CLK->Q at 0.1 ns clock slew and 5 fF, read as "
         "kitedge.checks.kit_compare reads it) and the soft-error reports (commands in their headers).", "",
         "| figure | value |", "|---|---|"]
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        lib = read_lib(REPO / "lib" / f"kitedge_{corner}.lib", ["kitedge_DFF", "kitedge_RZ2DFF"])
        d = {c: arc_figures(lib, f"kitedge_{c}", "CLK", "Q") for c in ("DFF", "RZ2DFF")}
        L.append(f"| CLK->Q rise / fall at {corner}, RZ2DFF against DFF (ps) | "
                 f"{d['RZ2DFF']['cell_rise']:.0f} / {d['RZ2DFF']['cell_fall']:.0f} against "
                 f"{d['DFF']['cell_rise']:.0f} / {d['DFF']['cell_fall']:.0f} |")
    for name, what in (("razor_seu.md", "soft errors"),
                       ("razor_seu_edge.md", "soft errors, last 0.3 ns before the CLK rise")):
        for m in re.finditer(r"^- \*\*([^*]+)\*\*, (\w+): (\d+) strikes: detected (\d+), benign (\d+), "
                             r"UNDETECTED (\d+)", _read(name), re.M):
            L.append(f"| {what} ({name}), {m.group(1)}, {m.group(2)} | {m.group(3)} strikes: detected "
                     f"{m.group(4)}, benign {m.group(5)}, UNDETECTED {m.group(6)} |")
    if len(L) < 8:
        raise ReportFormatError("the soft-error reports have no per-corner summary line")
    return L + [""]


def rules_section() -> list[str]:
    md = _read("rules.md")
    m = re.search(r"^(\d+) entries\. Confirmed both ways", md, re.M)
    counts = re.findall(r"\(checker (\w+)[^)]*\): (\d+)/(\d+)", md)
    if not m or not counts:
        raise ReportFormatError("reports/rules.md: no entry count / checker lines")
    return ["## Rule table", "", "Source: reports/rules.md (`make rules`).", "",
            f"{m.group(1)} entries, each drawn at its value (clean) and one grid step under (flagged): "
            + "; ".join(f"{c} {a}/{b}" for c, a, b in counts) + ".", ""]


def block_section() -> list[str]:
    raw = _raw_rows("block.md", "Kitedge blocks vs sky130_fd_sc_hd")
    md = _read("block.md").splitlines()
    head = next(l for l in md if l.startswith("| |"))
    cols = [c.strip() for c in head.strip("|").split("|")][1:]
    want = ("flow result", "cell area (um², incl. taps, excl. fill)", "wirelength (um)",
            "WNS tt_025C_1v80 (ns)", "WNS ss_100C_1v60 (ns)", "netgen LVS")
    rows = {r[0]: r[1:] for r in raw}
    missing = [w for w in want if w not in rows]
    if missing:
        raise ReportFormatError(f"reports/block.md: no row {missing}")
    L = ["## Blocks (pipe8 with Razor II, libcover, pipe8 on sky130hd)", "",
         "Source: reports/block.md (`make block`), where every row and the designs are described.", "",
         "| | " + " | ".join(cols) + " |", "|---" * (len(cols) + 1) + "|"]
    L += [f"| {w} | " + " | ".join(rows[w]) + " |" for w in want]
    return L + [""]


def sections() -> list[str]:
    return kit_sections() + razor_sections() + rules_section() + block_section()


def render() -> str:
    L = ["# Kitedge in figures", "",
         "Generated by `python -m kitedge.summary` (`make summary`) from the generated reports; do not edit. "
         "Each section names the report it reads and the command that regenerates that report. "
         "What is not met yet: shortfall.yaml (`make shortfall`).", ""]
    return "\n".join(L + sections()) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--check", action="store_true", help="compare with the committed file instead of writing")
    a = ap.parse_args(argv)
    text = render()
    if a.check:
        if not a.out.exists() or a.out.read_text() != text:
            print(f"{a.out.name} is out of date: run `make summary`")
            return 1
        return 0
    a.out.write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    cli(main)
