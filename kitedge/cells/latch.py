"""LATCHP / LATCHN: clock inverters, transmission gate, keeper, output inverter.

Built by kitedge.cells.seqgen (see its docstring for the wiring style).
LATCHP: X1 = CKN (from G), TG n-gate on CK = X2  -> clocked pair type 2.
LATCHN: X1 = CK (from GN), TG n-gate on CK = X1  -> clocked pair type 1.
"""
from .seqgen import EXTRA_F, EXTRA_PADS, EXTRA_SHIFT, SHIFT, Gen


def build(layout, name, polarity="P"):
    cell = "LATCH" + polarity
    x1, x2 = ("CKN", "CK") if polarity == "P" else ("CK", "CKN")
    gin = "G" if polarity == "P" else "GN"
    S = lambda n, p=None, c=True, e=0.0: ("s", n, p or n, c, e)
    items = [S(x1), ("g", "c0", "XMN0", "XMP0"), S("VGND", "VPWR"), ("g", "c1", "XMN1", "XMP1"), S(x2),
             ("b",),
             S("D"), ("g", "A", "XMN2", "XMP2"), S("M1", e=EXTRA_PADS), ("g", "B", "XMN4", "XMP5"),
             S("F2", "F1", c=False, e=EXTRA_F), ("g", "C", "XMN5", "XMP4"), S("VGND", "VPWR", e=EXTRA_SHIFT),
             ("g", "Dc", "XMN3", "XMP3"), S("M2"),
             ("b",),
             S("VGND", "VPWR"), ("g", "E", "XMN6", "XMP6"), S("Q")]
    g = Gen(layout, name, cell, items, wp_clk="XMP2")
    g.clock_inverters("c0", "c1", 0, 2, gin)
    g.clocked_pair("A", "B", 2 if polarity == "P" else 1)
    g.clock_lines()
    g.inverter_core("A", "B", "C", "Dc", 3, 4, 7, "M1")
    # output inverter: M2 (strip 7) on the low row to E's gate, pad off the Q strip
    xe, _ = g.band_pad("E", "low", -SHIFT, "y")
    g.li_h(g.s[7]["xc"], xe, g.y_lo)
    # D's strip has a met1 jumper beside it (type 1 pair: X2 to A's p gate): widen D's li1
    # on its row to where an mcon with met1 keeps met1.space (no-op when there is room)
    g.via_landing(*g.strip_pin("D", 3))
    g.strip_pin("Q", 9, +1)
    return g.finish()
