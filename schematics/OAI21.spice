* kitedge_OAI21: Y = !((A1 | A2) & B1).
*   pull-down: A1 parallel A2 (N1 to VGND), in series with B1 (Y to N1)
*   pull-up:   A1 series A2 (A1 at Y, inner node P1), parallel with B1
.subckt kitedge_OAI21 A1 A2 B1 Y VPWR VGND VPB VNB
XMN0 N1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y B1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A1 P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
