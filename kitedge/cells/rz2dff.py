"""RZ2DFF: Razor II flip-flop with its own DC generator = kitedge_RZ2DFFS + the one-flop
generator block DCGEN_X1 (a static CMOS cell of the family generator kitedge/cells/cmos.py,
drawn from schematics/DCGEN_X1.spice and the column order DCGEN_X1_ORDER), abutted
(RZ2DFFS left, DCGEN_X1 right) in one frame and flattened. Internal wiring, two met2
bridges (mcon + via stacks on the li1 points, nothing else in the cells is met2):
  * DC: from the RZ2DFFS DC column (its li1 line ends at the right edge) down at that x to
    the generator's DC pin row, along it to the DC pin (plain label DC on the met2);
  * CLK: the RZ2DFFS CLK pin is near its left end, the generator's near its left edge,
    with the latch, the TD and the DC bridge in between: up from the RZ2DFFS pin to the
    top pin row, along it over both blocks, down to the generator's CLK pin. The
    generator's CLK pin shape and label are removed (one CLK pin: the bridge's top met2,
    which the router reaches on met2).
Pins: D, CLK, Q, ERR (li1) and the rails / bodies of the frame.
"""
from __future__ import annotations

from ..rules import RULES
from ..template import SITE, frame, label
from . import PREFIX, cmos, rz2dffs
from .route import li_label_at, m2, top_row_bridge, via_stack
from .stack import r6

R = RULES
FRAME_LAYERS = ("prboundary", "stdcell", "nwell_pin", "pwell_pin", "met1_pin")
FRAME_TEXTS = ("met1_label", "nwell_label", "pwell_label")
# the generator block's poly columns by gate net, left to right (kitedge/cells/cmos.py):
# the NAND at the left edge (its DC and CLK pins near the flop part), then the chain
DCGEN_X1_ORDER = "S CLK CLK CLK D1 D1 D2 D2 D3 D4 D4"


def _remove(cell, layer, keep=None):
    ly = cell.layout()
    li = ly.layer(*R.layer(layer))
    sh = cell.shapes(li)
    for s in list(sh.each()):
        if keep is None or not keep(s):
            sh.erase(s)


def build(layout, name):
    ff = rz2dffs.build(layout, name + "__ff", cell_name="RZ2DFFS", dc_pin=False)
    dg = cmos.build(layout, PREFIX + "DCGEN_X1", order=DCGEN_X1_ORDER)   # the one-flop generator
    wf = round(ff.dbbox_per_layer(layout.layer(*R.layer("prboundary"))).width(), 6)
    wd = round(dg.dbbox_per_layer(layout.layer(*R.layer("prboundary"))).width(), 6)
    n = round((wf + wd) / SITE)
    # the subcells' pins used inside: positions before flattening
    clk_ff = li_label_at(ff, "CLK")
    clk_dc = li_label_at(dg, "CLK")
    dc_dc = li_label_at(dg, "DC")
    dc_ff = next((s.dtext.x, s.dtext.y) for s in ff.shapes(layout.layer(*R.layer("li1_label"))).each()
                 if s.is_text() and s.text.string == "DC")
    # the flop part's own CLK met2 (its CLK pin to MP18's gate) joins the CLK bridge below,
    # which carries the one CLK pin shape and label
    _remove(ff, "met2_pin")
    _remove(ff, "met2_label")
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
    # DC: down from the flop part's DC point, along the generator's DC pin row
    xd0, yd0 = dc_ff
    xd1, yd1 = wf + dc_dc[0], dc_dc[1]
    via_stack(top, xd0, yd0)
    via_stack(top, xd1, yd1)
    m2(top, xd0, yd0, xd0, yd1)
    m2(top, xd0, yd1, xd1, yd1)
    label(top, "met2_label", "DC", r6((xd0 + xd1) / 2), r6(yd1))
    # CLK: up from the flop part's pin to the top pin row, along it, down to the generator's
    xa, ya = clk_ff
    xb, yb = wf + clk_dc[0], clk_dc[1]
    assert yb > yd1 and ya != yd1, "CLK and DC bridges would meet"
    # (the CLK bridge's top met2 is the CLK pin: the router reaches CLK on met2)
    top_row_bridge(top, "CLK", (xa, ya), (xb, yb))
    rz2dffs.npc_pairs(top)
    return top
