* kitedge_NAND4: Y = !(A & B & C & D). Four series nfets (A at the output side, D at
* VGND; inner nodes N1..N3), four parallel pfets. nfets 0.84 as in NAND3.
.subckt kitedge_NAND4 A B C D Y VPWR VGND VPB VNB
XMN0 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN1 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 N2 C N3 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN3 N3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3 Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
