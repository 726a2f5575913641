* kitedge_NAND2: Y = !(A & B). Series nfets (A at output side), parallel pfets.
.subckt kitedge_NAND2 A B Y VPWR VGND VPB VNB
XMN0 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
