* kitedge_OR2: X = A | B. NOR2 (parallel nfets; series pfets, A at the inner output
* XN, inner node P1) followed by an X1 output inverter XN -> X. All devices n 0.65 /
* p 1.0: with one width the inverter shares its rail strip without a diffusion jog, and
* the cell fits 4 sites (a smaller NOR2 needs the jog's 0.045 um more and 5 sites).
.subckt kitedge_OR2 A B X VPWR VGND VPB VNB
* NOR2
XMN0 XN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 XN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 XN A P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 P1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* output inverter
XMN2 X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X XN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
