* kitedge_AND3: X = A & B & C. NAND3 (series nfets, A at the inner output XN, inner
* nodes N1, N2; parallel pfets), small, followed by an X1 output inverter XN -> X.
.subckt kitedge_AND3 A B C X VPWR VGND VPB VNB
* NAND3
XMN0 XN A N1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN1 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN2 N2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP0 XN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP1 XN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP2 XN C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* output inverter
XMN3 X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 X XN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
