"""INV_X1/X2/X4: n parallel fingers A -> Y; sources on the rail strips (even), drains (odd)
joined by one li1 wire. The gates share one poly bar contacted over the leftmost
(rail-only) strip."""
from ..template import SITE, frame, pin_x, pin_y
from .route import li_h, li_v, pin, poly_contact
from .stack import sch, PAD_CLR, PAD_EDGE, Gate, centre_x0, draw, mid_rows, sites_for, stack_length



def build(layout, name, nf=1):
    d = sch(name.split("_", 1)[1])
    (NF, L), (PF, _) = d["XMN0"], d["XMP0"]
    g = [Gate(L, NF, PF)] * nf
    length = stack_length([g])
    n = sites_for(length)
    w = n * SITE
    cell = frame(layout, name, n)
    x0 = centre_x0(n, length)
    nets = ["rail" if i % 2 == 0 else "sig" for i in range(nf + 1)]
    pl = draw(cell, x0, [g], nets, nets)
    rows = mid_rows(NF, PF)
    r_y, r_a = rows[0], rows[1]
    # A: one licon on the poly bar, left, clear of the first drain and of the edge
    cx = max(pl.sx[0], PAD_EDGE)
    assert cx <= pl.sx[1] - PAD_CLR + 1e-9
    poly_contact(cell, cx, pin_y(r_a), pl.gates[0][0], pl.gates[-1][1])
    li_h(cell, pin_x(0), cx, pin_y(r_a))
    pin(cell, "A", 0, r_a)
    # Y: drains up/down and joined on row r_y
    odd = [pl.sx[i] for i in range(1, nf + 1, 2)]
    for i in range(1, nf + 1, 2):
        li_v(cell, pl.sx[i], pl.n_top[i], pl.p_bot[i])
    col = next(c for c in range(n) if pin_x(c) >= odd[0] - 1e-9)
    li_h(cell, odd[0], max(odd[-1], pin_x(col)), pin_y(r_y))
    pin(cell, "Y", col, r_y)
    assert pin_x(col) + SITE / 2 <= w + 1e-9
    return cell
