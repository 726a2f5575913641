"""RZ2DFF: Razor II flip-flop with its own DC generator = kitedge_RZ2DFFS + the one-flop
generator block DCGEN_X1 (kitedge/cells/dcgen.py drawn from schematics/DCGEN_X1.spice: the
circuit of kitedge_DCGEN with one minimum NAND finger), abutted (RZ2DFFS left, DCGEN_X1
right) in one frame and flattened. Internal wiring:
  * DC: RZ2DFFS's DC column leaves on li1 at the right edge on the generator's DC pin row,
    so one li1 line joins them (plain label DC, no pin);
  * CLK: the RZ2DFFS CLK pin is near its left end (on its clock inverter's gate), the
    generator's in its middle, with the latch, the TD and the NAND in between on li1 /
    met1: one met2 bridge (mcon + via at both pins, met2 along the pin row then to the
    generator's pin). The generator's CLK pin shape and label are removed (one CLK pin).
Pins: D, CLK, Q, ERR (li1) and the rails / bodies of the frame.
"""
from __future__ import annotations

from ..rules import RULES
from ..template import SITE, box, frame, label
from . import PREFIX, dcgen, rz2dffs
from .route import LI_W, li_h
from .stack import CS, r6

R = RULES
VIA = R["via.size"]
VE, VEE = R["via.enc_met1"], R["via.enc_met1_end"]
M2E, M2EE = R["met2.enc_via"], R["met2.enc_via_end"]
M1E, M1EE = R["met1.enc_mcon"], R["met1.enc_mcon_end"]
FRAME_LAYERS = ("prboundary", "stdcell", "nwell_pin", "pwell_pin", "met1_pin")
FRAME_TEXTS = ("met1_label", "nwell_label", "pwell_label")


def _bridge_stack(cell, x, y):
    """mcon + via on a li1 pin at (x, y): met1 and met2 CS + 2 end-enclosures wide in x,
    the least the cuts allow in y (clear of the VGND rail for a pin on row 1)."""
    c, v = CS / 2, VIA / 2
    box(cell, "mcon", r6(x - c), r6(y - c), r6(x + c), r6(y + c))
    hy = max(c + M1E, v + VE)
    hx = max(c + M1EE, v + VEE)
    box(cell, "met1", r6(x - hx), r6(y - hy), r6(x + hx), r6(y + hy))
    box(cell, "via", r6(x - v), r6(y - v), r6(x + v), r6(y + v))
    hy2, hx2 = v + M2E, v + M2EE
    box(cell, "met2", r6(x - hx2), r6(y - hy2), r6(x + hx2), r6(y + hy2))
    return hx2, hy2


def _remove(cell, layer, keep=None):
    ly = cell.layout()
    li = ly.layer(*R.layer(layer))
    sh = cell.shapes(li)
    for s in list(sh.each()):
        if keep is None or not keep(s):
            sh.erase(s)


def _pin_at(cell, text):
    """Position (um) of the li1 pin label `text`."""
    ly = cell.layout()
    for s in cell.shapes(ly.layer(*R.layer("li1_label"))).each():
        if s.is_text() and s.text.string == text:
            return s.dtext.x, s.dtext.y
    raise KeyError(text)


def build(layout, name):
    ff = rz2dffs.build(layout, name + "__ff", cell_name="RZ2DFFS", dc_pin=False)
    dg = dcgen.build(layout, PREFIX + "DCGEN_X1", sch_name="DCGEN_X1")   # the one-flop generator
    wf = round(ff.dbbox_per_layer(layout.layer(*R.layer("prboundary"))).width(), 6)
    wd = round(dg.dbbox_per_layer(layout.layer(*R.layer("prboundary"))).width(), 6)
    n = round((wf + wd) / SITE)
    # the subcells' pins used inside: positions before flattening
    clk_ff = _pin_at(ff, "CLK")
    clk_dc = _pin_at(dg, "CLK")
    dc_dc = _pin_at(dg, "DC")
    dc_ff = next((s.dtext.x, s.dtext.y) for s in ff.shapes(layout.layer(*R.layer("li1_label"))).each()
                 if s.is_text() and s.text.string == "DC")
    # DCGEN: its pins become internal (no pin shapes, CLK label dropped, DC a plain label)
    _remove(dg, "li1_pin")
    _remove(dg, "li1_label", keep=lambda s: s.text.string == "DC")
    for c in (ff, dg):
        for lay in FRAME_LAYERS + FRAME_TEXTS:
            _remove(c, lay)
    import klayout.db as db
    top = frame(layout, name, n)
    top.insert(db.DCellInstArray(ff.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(dg.cell_index(), db.DTrans(wf, 0)))
    top.flatten(-1, True)
    # DC: one li1 line on the shared row
    assert abs(dc_ff[1] - dc_dc[1]) < 1e-9, "DC rows of RZ2DFFS and DCGEN differ"
    li_h(top, dc_ff[0], wf + dc_dc[0], dc_ff[1])
    # CLK: met2 bridge
    xa, ya = clk_ff
    xb, yb = wf + clk_dc[0], clk_dc[1]
    hx, hy = _bridge_stack(top, xa, ya)
    _bridge_stack(top, xb, yb)
    w2 = R["met2.width"]
    box(top, "met2", r6(xa), r6(ya - w2 / 2), r6(xb + w2 / 2), r6(ya + w2 / 2))
    box(top, "met2", r6(xb - w2 / 2), r6(ya - w2 / 2), r6(xb + w2 / 2), r6(yb))
    # The stack on the li1 CLK pin covers it with met1/met2, so the router could not land
    # on the li1: the bridge's met2 is the CLK pin (the router reaches CLK on met2).
    box(top, "met2_pin", r6(xa), r6(ya - w2 / 2), r6(xb + w2 / 2), r6(ya + w2 / 2))
    label(top, "met2_label", "CLK", r6((xa + xb) / 2), r6(ya))
    rz2dffs.npc_pairs(top)
    return top
