* kitedge_AOI211: Y = !((A1 & A2) | B1 | C1).
*   pull-down: A1 series A2 (A1 at Y, inner node N1), parallel with B1 and with C1
*   pull-up:   A1 parallel A2 (VPWR to P1), then B1 (P1 to P2), then C1 (P2 to Y)
* pfets 1.26 as in NOR3 (three in series from VPWR to Y); at 1.0 the rise into 50 fF at
* ss_100C_1v60 does not reach 80 % within 2 ns.
.subckt kitedge_AOI211 A1 A2 B1 C1 Y VPWR VGND VPB VNB
XMN0 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP1 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP2 P2 B1 P1 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP3 Y C1 P2 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
