"""Layout primitives: plain klayout.db generators, every dimension from kitedge.rules.

Each function writes a static cell into `layout` (whose dbu must equal the rule table's,
0.001 um) and returns it. Default cell names start with "kx_" and encode every parameter;
asking twice for the same primitive returns the existing cell. Lengths are in um and must
lie on the 0.005 um grid. A request breaking a rule raises ValueError naming the rule.

fet.fet(layout, device, w, l, nf=1, gate_contact="top", name=None) -> Cell
    device: sky130_fd_pr__nfet_01v8 | sky130_fd_pr__pfet_01v8 | sky130_fd_pr__pfet_01v8_hvt.
    w per finger (nfet >= fet.w_min_stdcell 0.36; pfets >= fet.w_min 0.42), l >= poly.width,
    nf fingers sharing S/D diffusion; licons + li1 on every S/D strip; gate_contact
    "top"|"bottom" (one poly bar joining all fingers, one li1 strip), "alternate"
    (finger k on top if k even else bottom, each its own li1 pad), "none".
    Draws nsdm/psdm, nwell (pfets), hvtp (hvt), areaid.standardc over the whole cell.
    Origin: lower-left corner of the diffusion. Note: Magic extracts an nfet with
    w < 0.42 inside areaid.standardc as sky130_fd_pr__special_nfet_01v8.
fet.fet_info(cell) -> FetInfo(device, w, l, nf, gate_contact, diff, sd, gates, gate_of)
    li1 boxes [x0, y0, x1, y1] in um, cell coordinates: sd[k] is S/D strip k (k=0..nf,
    left to right; even = source, odd = drain), gates[i] a gate contact, gate_of[k]
    the index in gates of finger k's contact (None for "none").
tap.substrate_tap(layout, w, h) / tap.well_tap(layout, w, h) -> Cell
    p+ tap + psdm / n+ tap + nsdm + nwell; licons; li1 covering exactly the tap, so
    taps abut edge to edge. Origin: lower-left of the tap. tap.min_tap_size() -> (w, h).
guard_ring.guard_ring(layout, box: DBox, kind="p"|"n") -> Cell
    Closed tap ring whose inner edge lies on `box` (layout coordinates); "n" also draws
    nwell over the ring and its inside. guard_ring.ring_width() -> ring width (um).
via_stack.via_stack(layout, bottom, top, w, h) -> Cell
    bottom/top in poly, li1, met1 .. met5 (bottom strictly below top); every metal is
    the w x h rectangle at the origin, every cut layer arrayed to fill it.
place.min_pitch(cell, axis="x"|"y") -> um
    Smallest legal array pitch of a primitive against its own copy (rule-table based).
"""
