* kitedge_OR3: X = A | B | C. NOR3 (parallel nfets; series pfets, A at the inner output
* XN, inner nodes P1, P2), small, followed by an X1 output inverter XN -> X.
.subckt kitedge_OR3 A B C X VPWR VGND VPB VNB
* NOR3
XMN0 XN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 XN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 XN C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 XN A P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 P1 B P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 P2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* output inverter
XMN3 X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 X XN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
