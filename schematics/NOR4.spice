* kitedge_NOR4: Y = !(A | B | C | D). Four parallel nfets, four series pfets (A at the
* output side, D at VPWR; inner nodes P1..P3). pfets 1.26 as in NOR3.
.subckt kitedge_NOR4 A B C D Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A P1 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP1 P1 B P2 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP2 P2 C P3 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP3 P3 D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
