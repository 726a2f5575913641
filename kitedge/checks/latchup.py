"""Tap spacing: the longest TAP-to-TAP gap that Magic's latch-up rules accept.

A worst-case row is TAP | gap filled with a logic-like cell | TAP, where the filler
carries n- and p-diffusion along its whole width (every point of the gap as far
from a tap as a real cell's diffusion can be). Magic drc(full) checks LU.2 (n-diff
to p-tap), LU.3 (p-diff to n-tap) and nwell.4.

    python -m kitedge.checks.latchup     search the longest clean gap (in sites)
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..rules import RULES
from ..cells import build
from ..template import H, SITE, T, box, frame, width_of
from ..tools import BUILD, cli
from . import magic

LU_RULES = ("(LU.2)", "(LU.3)", "(nwell.4)")


def filler(layout: db.Layout, n_sites: int) -> db.Cell:
    """A logic-like filler: full-width n-diff below and p-diff above the nwell edge."""
    c = frame(layout, f"LUFILL_{n_sites}", n_sites)
    w = n_sites * SITE
    e = T("nwell_edge")
    inset = RULES["nsdm.enc_diff"]              # implant enclosure from the neighbour's implant
    rail = T("rail_width") / 2 + RULES["diff.space"]   # clear of the rail taps' rows
    box(c, "diff", inset, rail, w - inset, e - RULES["nwell.space_ndiff"])
    box(c, "diff", inset, e + RULES["nwell.enc_pdiff"], w - inset, H - rail)
    return c


def lu_errors(gap_sites: int, work: Path | None = None) -> tuple[dict[str, int], dict[str, int]]:
    """Magic errors of TAP | filler(gap_sites) | TAP: (latch-up ones, all)."""
    work = work or BUILD / "latchup"
    work.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    tap = build("TAP", ly)
    f = filler(ly, gap_sites)
    top = ly.create_cell(f"LUROW_{gap_sites}")
    tw = width_of(tap)
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(f.cell_index(), db.DTrans(db.DVector(tw, 0))))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(tw + gap_sites * SITE, 0))))
    gds = work / f"{top.name}.gds"
    ly.write(str(gds))
    errs = magic.drc(gds, top.name, work)
    return {k: v for k, v in errs.items() if any(r in k for r in LU_RULES)}, errs


def longest_gap(lo: int = 1, hi: int = 200) -> int:
    """Binary search the largest gap (sites) with no latch-up error."""
    if lu_errors(lo)[0]:
        raise RuntimeError(f"even a {lo}-site gap breaks latch-up rules")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if lu_errors(mid)[0]:   # monotonic: a longer gap only moves diffusion further away
            hi = mid
        else:
            lo = mid
    return lo


def main() -> int:
    n = longest_gap()
    print(f"longest clean gap: {n} sites = {n * SITE:.2f} um; one site more is flagged")
    return 0


if __name__ == "__main__":
    cli(main)
