"""DFF: positive-edge master-slave flip-flop (master: clocked pair type 1, slave: type 2).

Built by kitedge.cells.seqgen (see its docstring for the wiring style). ERRSYNC is
the same circuit with other pin names (build(..., sch="ERRSYNC", d="ERR_IN", q="ERR_OUT")).
"""
from .seqgen import EXTRA_F, EXTRA_PADS, EXTRA_SHIFT, Gen


def build(layout, name, sch="DFF", d="D", q="Q"):
    S = lambda n, p=None, c=True, e=0.0: ("s", n, p or n, c, e)
    items = [S("CKN"), ("g", "c0", "XMN0", "XMP0"), S("VGND", "VPWR"), ("g", "c1", "XMN1", "XMP1"), S("CK"),
             ("b",),
             S(d), ("g", "A", "XMN2", "XMP2"), S("M1", e=EXTRA_PADS), ("g", "B", "XMN4", "XMP5"),
             S("F2", "F1", c=False, e=EXTRA_F), ("g", "C", "XMN5", "XMP4"), S("VGND", "VPWR", e=EXTRA_SHIFT),
             ("g", "Dc", "XMN3", "XMP3"), S("M2"),
             ("g", "A2", "XMN6", "XMP6"), S("S1", e=EXTRA_PADS), ("g", "B2", "XMN8", "XMP9"),
             S("F4", "F3", c=False, e=EXTRA_F), ("g", "C2", "XMN9", "XMP8"), S("VGND", "VPWR", e=EXTRA_SHIFT),
             ("g", "D2", "XMN7", "XMP7"), S("S2"),
             ("b",),
             S("VGND", "VPWR"), ("g", "E", "XMN10", "XMP10"), S(q)]
    g = Gen(layout, name, sch, items, wp_clk="XMP2")
    g.clock_inverters("c0", "c1", 0, 2, "CLK")
    g.clocked_pair("A", "B", 1)
    g.clocked_pair("A2", "B2", 2)
    g.clock_lines()
    g.inverter_core("A", "B", "C", "Dc", 3, 4, 7, "M1")
    g.inverter_core("A2", "B2", "C2", "D2", 7, 8, 11, "S1")
    # S1 to the output inverter: poly bar from D2's gate to E's gate
    g.poly_h(g.g["D2"]["x"], g.g["E"]["x"], g.y_bar)
    g.poly_v(g.g["E"]["x"], g.y_nt, g.y_pb)
    g.poly_v(g.g["D2"]["x"], g.y_nt, g.y_pb)
    # D's strip has a met1 jumper beside it (type 1 pair: X2 to A's p gate): widen D's li1
    # on its row to where an mcon with met1 keeps met1.space (no-op when there is room)
    g.via_landing(*g.strip_pin(d, 3))
    g.strip_pin(q, 13, +1)
    return g.finish()
