"""What the metastability detector costs RZ2DFF and RZ2DFFS: a table of the cell with it (the
working tree) against the cell before it (a base commit), read from the generated views and
reports of both -> reports/detector_cost.md.

    python -m kitedge.checks.detector_cost --base b02ab30 --report reports/detector_cost.md

Nothing is measured here. Each figure is read from a file a named command makes, at the base
commit (`git show BASE:path`) and in the working tree:
  devices          schematics/<cell>.spice (hand schematics: device lines of the .subckt)
  sites, area      lib/kitedge.lef (SIZE) and lib/kitedge_tt_025C_1v80.lib (area)  - make views
  D, CLK cap       lib/kitedge_tt_025C_1v80.lib (pin capacitance, pF -> fF)         - make views
  energy           reports/razor_bank.md (pins driven through inv_2, fJ/cycle)      - make bank
  margin, window   reports/razor_mc.md (false-error margin in sigma, guarded window
                   in FO4, latch D -> NB delay at each condition)                   - make mc
A missing file, cell, pin or table row is an error (ReportFormatError), never a blank.
"""
from __future__ import annotations

import argparse
import re
import subprocess
from pathlib import Path

from ..tools import REPO, cli

CELLS = ("RZ2DFF", "RZ2DFFS")
LIB = "lib/kitedge_tt_025C_1v80.lib"
LEF = "lib/kitedge.lef"
BANK = "reports/razor_bank.md"
MC = "reports/razor_mc.md"
OUT = REPO / "reports" / "detector_cost.md"


class ReportFormatError(ValueError):
    """A file no longer has the figure the table reads."""


def _git(*args: str) -> str:
    return subprocess.run(["git", *args], cwd=REPO, check=True, capture_output=True, text=True).stdout


def reader(base: str | None):
    """A function path -> text: the working tree (base None) or the file at commit `base`."""
    def read(path: str) -> str:
        if base is None:
            p = REPO / path
            if not p.exists():
                raise ReportFormatError(f"{path} is missing")
            return p.read_text()
        try:
            return _git("show", f"{base}:{path}")
        except subprocess.CalledProcessError as e:
            raise ReportFormatError(f"{path} at {base}: {e.stderr.strip()}") from e
    return read


def devices(spice: str, cell: str) -> int:
    m = re.search(rf"^\.subckt\s+(kitedge_)?{cell}\b.*?^\.ends", spice, re.S | re.M | re.I)
    if not m:
        raise ReportFormatError(f"no .subckt {cell} in its schematic")
    n = sum(1 for ln in m.group(0).splitlines() if re.match(r"^[XM]\S*\s", ln, re.I))
    if not n:
        raise ReportFormatError(f".subckt {cell}: no device lines")
    return n


def _lib_cell(lib: str, cell: str) -> str:
    m = re.search(rf'cell \("kitedge_{cell}"\) \{{(.*?)\n    \}}', lib, re.S)
    if not m:
        raise ReportFormatError(f"no cell kitedge_{cell} in {LIB}")
    return m.group(1)


def lib_area(lib: str, cell: str) -> float:
    m = re.search(r"^\s*area : ([0-9.eE+-]+);", _lib_cell(lib, cell), re.M)
    if not m:
        raise ReportFormatError(f"kitedge_{cell}: no area in {LIB}")
    return float(m.group(1))


def lib_pin_cap_ff(lib: str, cell: str, pin: str) -> float:
    m = re.search(rf'pin \("{pin}"\) \{{.*?^\s*capacitance : ([0-9.eE+-]+);', _lib_cell(lib, cell), re.S | re.M)
    if not m:
        raise ReportFormatError(f"kitedge_{cell} pin {pin}: no capacitance in {LIB}")
    return float(m.group(1)) * 1000.0


def lef_sites(lef: str, cell: str) -> int:
    m = re.search(rf"^MACRO kitedge_{cell}\n.*?SIZE ([0-9.]+) BY", lef, re.S | re.M)
    if not m:
        raise ReportFormatError(f"no MACRO kitedge_{cell} in {LEF}")
    site = re.search(r"^SITE \S+\n.*?SIZE ([0-9.]+) BY", lef, re.S | re.M)
    w = float(m.group(1))
    return round(w / (float(site.group(1)) if site else 0.46))


def _row(text: str, first: str, path: str) -> list[str]:
    for ln in text.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if ln.startswith("|") and cells[0] == first:
            return cells[1:]
    raise ReportFormatError(f"{path}: no table row '{first}'")


def _num(s: str, what: str) -> float:
    m = re.match(r"^-?[\d.]+", s.replace("**", "").strip())
    if not m:
        raise ReportFormatError(f"{what}: '{s}' is not a number")
    return float(m.group(0))


def _section(text: str, heading: str, path: str) -> str:
    """The text from the heading that starts with `heading` to the next heading of its level."""
    m = re.search(rf"^(#+) {re.escape(heading)}.*?$", text, re.M)
    if not m:
        raise ReportFormatError(f"{path}: no section '{heading}'")
    rest = text[m.end():]
    nxt = re.search(rf"^#{{1,{len(m.group(1))}}} ", rest, re.M)
    return rest[:nxt.start()] if nxt else rest


def bank_energy(text: str) -> dict[str, float]:
    """fJ/cycle, pins driven through inv_2: one RZ2DFF's clock energy (D = 0) and its energy
    at 10 % data activity; per bit of the 8-bit and the 4-bit bank (clock energy)."""
    clk = _section(text, "Clock energy, pins driven through", BANK)
    act = _section(text, "Energy per cycle at 10 % data activity", BANK)
    hdr = _row(clk, "item", BANK)
    i_tot, i_bit = hdr.index("total fJ/cycle"), hdr.index("per bit")
    i_act = _row(act, "flop", BANK).index("total fJ/cycle")
    return {"RZ2DFF": _num(_row(clk, "RZ2DFF (extracted)", BANK)[i_tot], BANK),
            "RZ2DFF_act": _num(_row(act, "RZ2DFF (extracted)", BANK)[i_act], BANK),
            "bank8": _num(_row(clk, "bank DCGEN + 8 x RZ2DFFS (extracted row)", BANK)[i_bit], BANK),
            "bank4": _num(_row(clk, "bank DCGEN + 4 x RZ2DFFS (extracted row)", BANK)[i_bit], BANK)}


def mc_rows(text: str) -> dict[str, list[float]]:
    """Per condition (the report's column order): margin (sigma), guarded window (FO4),
    latch D -> NB delay mean (ns), and the condition names."""
    conds = None
    for ln in text.splitlines():
        if ln.startswith("| quantity |"):
            conds = [c.strip() for c in ln.strip().strip("|").split("|")][1:]
            break
    if not conds:
        raise ReportFormatError(f"{MC}: no timing-spread table")
    margin = [_num(v, MC) for v in _row(text, "false-error margin mean / sigma (aim >= 6)", MC)]
    window = [_num(v, MC) for v in _row(text, "guarded window, FO4", MC)]
    dnb = [_num(v.split("/")[0], MC) for v in _row(text, "latch D -> NB delay (transparent)", MC)]
    if not (len(conds) == len(margin) == len(window) == len(dnb)):
        raise ReportFormatError(f"{MC}: rows of unequal length")
    return {"conds": conds, "margin": margin, "window": window, "d_nb": dnb}


def figures(read) -> dict:
    lib, lef = read(LIB), read(LEF)
    out = {"cells": {}}
    for c in CELLS:
        out["cells"][c] = {"devices": devices(read(f"schematics/{c}.spice"), c),
                           "sites": lef_sites(lef, c), "area": lib_area(lib, c),
                           "cap_d": lib_pin_cap_ff(lib, c, "D"), "cap_clk": lib_pin_cap_ff(lib, c, "CLK")}
    out["energy"] = bank_energy(read(BANK))
    out["mc"] = mc_rows(read(MC))
    return out


def _ratio(a: float, b: float) -> str:
    return f"{a / b:.2f}x" if b else "-"


def render(base: str, now: dict, was: dict, head: str) -> str:
    cmd = f"python -m kitedge.checks.detector_cost --base {base} --report reports/detector_cost.md"
    L = ["# What the metastability detector costs (RZ2DFF, RZ2DFFS)", "",
         f"Command: `{cmd}`; the cell without the detector is commit `{base}`'s, the cell with it the "
         f"working tree at `{head}`. Generated by `kitedge/checks/detector_cost.py` from the views and "
         "reports of each (its docstring names them and the commands that make them); nothing is "
         "measured here.", "",
         "| cell | figure | without | with | with / without |", "|---|---|---|---|---|"]
    names = {"devices": ("devices (hand schematic)", "{:.0f}"), "sites": ("sites", "{:.0f}"),
             "area": ("area, um^2 (Liberty)", "{:.2f}"), "cap_d": ("D pin capacitance, fF (tt)", "{:.2f}"),
             "cap_clk": ("CLK pin capacitance, fF (tt)", "{:.2f}")}
    for c in CELLS:
        for k, (label, fmt) in names.items():
            a, b = was["cells"][c][k], now["cells"][c][k]
            L.append(f"| {c} | {label} | {fmt.format(a)} | {fmt.format(b)} | {_ratio(b, a)} |")
    en = {"RZ2DFF": ("RZ2DFF", "clock energy, fJ/cycle (D = 0; pins driven through inv_2)"),
          "RZ2DFF_act": ("RZ2DFF", "energy at 10 % data activity, fJ/cycle (pins driven through inv_2)"),
          "bank8": ("RZ2DFFS", "clock energy per bit, 8-bit bank (DCGEN + 8 RZ2DFFS, routed row), fJ/cycle"),
          "bank4": ("RZ2DFFS", "clock energy per bit, 4-bit bank (DCGEN + 4 RZ2DFFS, routed row), fJ/cycle")}
    for k, (cell, label) in en.items():
        a, b = was["energy"][k], now["energy"][k]
        L.append(f"| {cell} | {label} | {a:.1f} | {b:.1f} | {_ratio(b, a)} |")
    mw, mn = was["mc"], now["mc"]
    if mw["conds"] != mn["conds"]:
        raise ReportFormatError(f"{MC}: the conditions differ between {base} and the working tree")
    L += ["", "Monte Carlo of RZ2DFF (`reports/razor_mc.md` of each), per condition: without / with.", "",
          "| | " + " | ".join(mn["conds"]) + " |", "|---" * (len(mn["conds"]) + 1) + "|"]
    for k, label, fmt in (("margin", "false-error margin, sigma", "{:.1f}"),
                          ("window", "guarded window, FO4", "{:.1f}"),
                          ("d_nb", "latch D -> NB delay (mean), ns", "{:.3f}")):
        L.append(f"| {label} | " + " | ".join(f"{fmt.format(a)} / {fmt.format(b)}"
                                               for a, b in zip(mw[k], mn[k])) + " |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--base", required=True, help="commit whose cells have no metastability detector")
    ap.add_argument("--report", type=Path, default=OUT)
    a = ap.parse_args(argv)
    head = _git("rev-parse", "--short", "HEAD").strip()
    text = render(a.base, figures(reader(None)), figures(reader(a.base)), head)
    a.report.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    cli(main)
