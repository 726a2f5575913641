* kitedge_NOR3: Y = !(A | B | C). Three parallel nfets, three series pfets (A at the
* output side, C at VPWR; inner nodes P1, P2). The pfets are 1.26 (not 1.0 as in NOR2):
* a stack of three pulls Y up through three channels.
.subckt kitedge_NOR3 A B C Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A P1 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP1 P1 B P2 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP2 P2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
