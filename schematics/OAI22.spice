* kitedge_OAI22: Y = !((A1 | A2) & (B1 | B2)).
*   pull-down: A1 parallel A2 (Y to N1), in series with B1 parallel B2 (N1 to VGND)
*   pull-up:   A1 series A2 (A1 at Y, inner node P1), parallel with B1 series B2
*              (B1 at Y, inner node P2)
.subckt kitedge_OAI22 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XMN0 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y A2 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 N1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 N1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A1 P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 Y B1 P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3 P2 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
