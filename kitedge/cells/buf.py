"""BUF_X2: input inverter A -> AN (small) sharing its rail strip with a 2-finger output
inverter AN -> X, one diffusion per row (diff jog at the shared strip):

    AN | A | rail | AN | X | AN | rail

A is contacted on a poly arm left of the diffusion; AN on the g1/g2 bar, centred on
g1, reached from the AN drains by an li1 wire on the middle row; X detours through
the right rail strip's column so that row stays free.
"""
from ..template import SITE, frame, pin_x, pin_y
from .route import li_h, li_path, li_v, pin, poly_contact
from .stack import CS, END, GSP, PAD_CLR, PAD_EDGE, EDGE, Gate, draw, mid_rows, sch, sites_for, stack_length
from ..rules import RULES


def build(layout, name):
    d = sch(name.split("_", 1)[1])
    g0 = Gate(d["XMN0"][1], d["XMN0"][0], d["XMP0"][0])
    g1 = Gate(d["XMN1"][1], d["XMN1"][0], d["XMP1"][0])
    g = [g0, g1, g1]
    length = stack_length([g])
    s0off = END - GSP - CS / 2
    x0 = RULES.snap_up(max(EDGE, PAD_EDGE + PAD_CLR - s0off))
    n = sites_for(length, x0 - EDGE)
    cell = frame(layout, name, n)
    pl = draw(cell, x0, [g], ["sig", "rail", "sig", "rail"], ["sig", "rail", "sig", "rail"])
    lo, mid, hi = mid_rows(g1.wn, g1.wp)[:3]
    s0, s1, s2, s3 = pl.sx
    # X: drains joined around the right rail strip's column (rows lo and hi)
    li_path(cell, [(s2, pl.n_top[2]), (s2, pin_y(lo)), (s3, pin_y(lo)), (s3, pin_y(hi)),
                   (s2, pin_y(hi)), (s2, pl.p_bot[2])])
    col_x = next(c for c in range(n) if s2 - 1e-9 <= pin_x(c) <= s3 + 1e-9)
    pin(cell, "X", col_x, lo)
    # AN: stage-1 drains, then along the middle row to the g1/g2 bar contact on g1
    li_v(cell, s0, pl.n_top[0], pl.p_bot[0])
    c1 = pl.gc(1)
    li_h(cell, s0, c1, pin_y(mid))
    poly_contact(cell, c1, pin_y(mid), pl.gates[1][0], pl.gates[2][1], li="h")
    # A: arm left of the diffusion
    cx = PAD_EDGE
    assert cx <= s0 - PAD_CLR + 1e-9
    poly_contact(cell, cx, pin_y(mid), pl.gates[0][0], pl.gates[0][1])
    li_h(cell, pin_x(0), cx, pin_y(mid))
    pin(cell, "A", 0, mid)
    return cell
