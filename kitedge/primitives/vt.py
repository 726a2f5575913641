"""Threshold flavour of a row cell's pull-ups: hvtp over the pull-up half.

hvt_pullups(cell): draws hvtp over the whole pull-up half of a template cell (full width,
from the nwell/implant edge to the top edge), as the kit's hd cells draw it. Every pfet of
the cell then extracts as sky130_fd_pr__pfet_01v8_hvt (Magic turns pfet under HVTP into
the hvt device on GDS input). Full width, so that abutting hvt cells merge into one shape
(no hvtp.2 gap between them) and a neighbour without hvt meets an edge as far from its
own pfet gates as ours are from the cell edge. Refuses (ValueError naming the rule) a cell
whose pfet gates it does not enclose by hvtp.enc_gate (hvtp.3), or whose hvtp would be
narrower than hvtp.width.

pullup_device(cell_name): the one pfet model every pull-up of schematics/<cell>.spice uses
(the schematic is the sizes' and devices' single source); ValueError if the pull-ups mix
flavours, which one hvtp shape over the half cannot draw.
"""
from __future__ import annotations

import klayout.db as db

from ..rules import RULES
from .common import li, r

PFETS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


def hvt_pullups(cell: db.Cell) -> db.Box:
    """hvtp over the pull-up half of `cell`; returns the box drawn (dbu)."""
    from ..template import H, T
    ly = cell.layout()
    bound = cell.bbox_per_layer(li(ly, "prboundary"))
    if bound.empty():
        raise ValueError(f"{cell.name}: no prBoundary, not a template cell")
    dbu = ly.dbu
    hv = db.Box(bound.left, round(T("nwell_edge") / dbu), bound.right, round(H / dbu))
    if min(hv.width(), hv.height()) < r("hvtp.width"):
        raise ValueError(f"{cell.name}: hvtp {hv.width() * dbu:g} x {hv.height() * dbu:g} um is "
                         f"under hvtp.width (hvtp.1) {RULES['hvtp.width']}")
    nwell = db.Region(cell.begin_shapes_rec(li(ly, "nwell")))
    gates = (db.Region(cell.begin_shapes_rec(li(ly, "poly")))
             & db.Region(cell.begin_shapes_rec(li(ly, "diff"))) & nwell)
    bad = db.Region(hv).enclosing_check(gates, r("hvtp.enc_gate"))
    outside = gates - db.Region(hv)
    if not bad.is_empty() or not outside.is_empty():
        raise ValueError(f"{cell.name}: a pfet gate lies less than hvtp.enc_gate (hvtp.3) "
                         f"{RULES['hvtp.enc_gate']} um inside the pull-up half")
    cell.shapes(li(ly, "hvtp")).insert(hv)
    return hv


def pullup_device(cell_name: str, sch=None) -> str:
    """The pfet model of every pull-up in schematics/<cell_name>.spice (or `sch`)."""
    from pathlib import Path

    from ..checks.extracted import subckt_devices
    from ..tools import REPO
    sch = Path(sch) if sch else REPO / "schematics" / f"{cell_name}.spice"
    models = {d.model for ds in subckt_devices(sch).values() for d in ds if d.model in PFETS}
    if len(models) != 1:
        raise ValueError(f"{sch.name}: pull-ups {sorted(models) or 'none'}: one pfet flavour per cell "
                         "(hvtp covers the whole pull-up half)")
    return models.pop()
