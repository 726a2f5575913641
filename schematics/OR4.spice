* kitedge_OR4: X = A | B | C | D. NOR4 (4 parallel nfets, 4 series pfets; A nearest
* the output node XN) followed by an X1 output inverter.
.subckt kitedge_OR4 A B C D X VPWR VGND VPB VNB
* NOR4
XMN0 XN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 XN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 XN C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 XN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 XN A P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 P1 B P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 P2 C P3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3 P3 D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* output inverter
XMN4 X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 X XN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
