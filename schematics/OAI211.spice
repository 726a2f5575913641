* kitedge_OAI211: Y = !((A1 | A2) & B1 & C1).
*   pull-down: C1 (Y to N2), then B1 (N2 to N1), then A1 parallel A2 (N1 to VGND)
*   pull-up:   A1 series A2 (A1 at Y, inner node P1), parallel with B1 and with C1
.subckt kitedge_OAI211 A1 A2 B1 C1 Y VPWR VGND VPB VNB
XMN0 N1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 N2 B1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y C1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A1 P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
