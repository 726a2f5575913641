"""Build the library: one GDS per cell, and the merged library GDS, into build/gds/.

    python -m kitedge.build            every cell
    python -m kitedge.build INV_X1 ... only these
A cell is written to a temporary name and renamed, so a failed build leaves no
half-written GDS behind.
"""
from __future__ import annotations

import argparse
import os
import sys

import klayout.db as db

from .cells import CELLS, UnknownCell, build
from .tools import BUILD, cli

GDS = BUILD / "gds"


def write_cell(name: str) -> str:
    ly = db.Layout()
    ly.dbu = 0.001
    cell = build(name, ly)
    GDS.mkdir(parents=True, exist_ok=True)
    out = GDS / f"{name}.gds"
    tmp = out.with_name(f".{name}.tmp.gds")
    ly.write(str(tmp))
    os.replace(tmp, out)
    return cell.name


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    a = ap.parse_args(argv)
    names = a.cells or list(CELLS)
    try:
        for n in names:
            print(f"{n:10s} -> {GDS / (n + '.gds')}  ({write_cell(n)})")
    except UnknownCell as e:
        print(f"error: {e.args[0]}", file=sys.stderr)
        return 2
    # merged library: every cell side by side in one file, for the flow
    lib = db.Layout()
    lib.dbu = 0.001
    for n in CELLS:
        p = GDS / f"{n}.gds"
        if p.exists():
            lib.read(str(p))
    tmp = GDS / ".kitedge.tmp.gds"
    lib.write(str(tmp))
    os.replace(tmp, GDS / "kitedge.gds")
    return 0


if __name__ == "__main__":
    cli(main)
