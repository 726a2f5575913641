* CANDIDATE (test case, not in the library): kitedge_DLYBUF with hvt pull-ups, the schematic the
* layout kitedge.cells.dlybuf + kitedge.primitives.vt.hvt_pullups is compared with in tests/test_hvt.py.
* Not used yet: shortfall row dlybuf-hvt-any-placement (its hvtp fails sky130A_mr.drc where two
* hvt cells meet corner to corner across a shared rail).
* Four inverter stages A -> N1 -> N2 -> N3 -> X. Stages 2 and 3 use long-channel (L = 0.55 um)
* devices (slow, weak); stage 1 is small so the input pin load stays low, and
* stage 4 is an X1-size output inverter so the cell drives like INV_X1.
* hvt pull-ups (sky130_fd_pr__pfet_01v8_hvt), all four: the cell exists to be slow, so the
* slower hvt pull-up costs it nothing it is for, and its leakage falls to the kit's
* (measured: reports/kit_compare.md, "Leakage where it matters"). One flavour for the cell:
* the layout's hvtp covers the whole pull-up half (kitedge.primitives.vt). The long stages keep
* L = 0.55: the ss model bin of a w = 0.42 hvt pfet at L 0.45-0.5 conducts with its gate off.
.subckt kitedge_DLYBUF A X VPWR VGND VPB VNB
XMN0 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMP1 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.55
XMN2 N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMP2 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.55
XMN3 X N3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 X N3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
