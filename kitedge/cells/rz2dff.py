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
from ..template import H, SITE, T, box, frame, label, pin_y
from . import PREFIX, cmos, rz2dffs
from .stack import CS, r6

R = RULES
VIA = R["via.size"]
VE, VEE = R["via.enc_met1"], R["via.enc_met1_end"]
M2E, M2EE = R["met2.enc_via"], R["met2.enc_via_end"]
M1E, M1EE = R["met1.enc_mcon"], R["met1.enc_mcon_end"]
FRAME_LAYERS = ("prboundary", "stdcell", "nwell_pin", "pwell_pin", "met1_pin")
FRAME_TEXTS = ("met1_label", "nwell_label", "pwell_label")
# the generator block's poly columns by gate net, left to right (kitedge/cells/cmos.py):
# the NAND at the left edge (its DC and CLK pins near the flop part), then the chain
DCGEN_X1_ORDER = "S CLK CLK CLK D1 D1 D2 D2 D3 D4 D4"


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


def _m2(cell, x0, y0, x1, y1):
    w = R["met2.width"] / 2
    box(cell, "met2", r6(min(x0, x1) - w), r6(min(y0, y1) - w), r6(max(x0, x1) + w),
        r6(max(y0, y1) + w))


def build(layout, name):
    ff = rz2dffs.build(layout, name + "__ff", cell_name="RZ2DFFS", dc_pin=False)
    dg = cmos.build(layout, PREFIX + "DCGEN_X1", order=DCGEN_X1_ORDER)   # the one-flop generator
    wf = round(ff.dbbox_per_layer(layout.layer(*R.layer("prboundary"))).width(), 6)
    wd = round(dg.dbbox_per_layer(layout.layer(*R.layer("prboundary"))).width(), 6)
    n = round((wf + wd) / SITE)
    # the subcells' pins used inside: positions before flattening
    clk_ff = _pin_at(ff, "CLK")
    clk_dc = _pin_at(dg, "CLK")
    dc_dc = _pin_at(dg, "DC")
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
    _bridge_stack(top, xd0, yd0)
    _bridge_stack(top, xd1, yd1)
    _m2(top, xd0, yd0, xd0, yd1)
    _m2(top, xd0, yd1, xd1, yd1)
    label(top, "met2_label", "DC", r6((xd0 + xd1) / 2), r6(yd1))
    # CLK: up from the flop part's pin to the top pin row, along it, down to the generator's
    xa, ya = clk_ff
    xb, yb = wf + clk_dc[0], clk_dc[1]
    assert yb > yd1 and ya != yd1, "CLK and DC bridges would meet"
    y_top = pin_y(round((H - T("track_pitch")) / T("track_pitch")) - 1)
    _bridge_stack(top, xa, ya)
    _bridge_stack(top, xb, yb)
    _m2(top, xa, ya, xa, y_top)
    _m2(top, xa, y_top, xb, y_top)
    _m2(top, xb, y_top, xb, yb)
    # The stack on the li1 CLK pin covers it with met1/met2, so the router could not land
    # on the li1: the bridge's top met2 is the CLK pin (the router reaches CLK on met2).
    w2 = R["met2.width"] / 2
    box(top, "met2_pin", r6(xa - w2), r6(y_top - w2), r6(xb + w2), r6(y_top + w2))
    label(top, "met2_label", "CLK", r6((xa + xb) / 2), r6(y_top))
    rz2dffs.npc_pairs(top)
    return top
