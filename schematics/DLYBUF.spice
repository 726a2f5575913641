* kitedge_DLYBUF: delay buffer for hold fixing, X = A after ~0.4 ns (tt, 5 fF load, 0.1 ns input slew: measured 0.40 ns rise / 0.37 ns fall).
* Four inverter stages A -> N1 -> N2 -> N3 -> X. Stages 2 and 3 use long-channel (L = 0.55 um)
* devices (slow, weak); stage 1 is small so the input pin load stays low, and
* stage 4 is an X1-size output inverter so the cell drives like INV_X1.
.subckt kitedge_DLYBUF A X VPWR VGND VPB VNB
XMN0 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMP1 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.55
XMN2 N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMP2 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.55
XMN3 X N3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 X N3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
