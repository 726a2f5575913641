* kitedge_NOR2: Y = !(A | B). Parallel nfets, series pfets (A at output side).
.subckt kitedge_NOR2 A B Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 P1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
