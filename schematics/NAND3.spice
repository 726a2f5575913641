* kitedge_NAND3: Y = !(A & B & C). Three series nfets (A at the output side, C at VGND;
* inner nodes N1, N2), three parallel pfets. The nfets are 0.84 (not 0.65 as in NAND2):
* a stack of three pulls Y down through three channels.
.subckt kitedge_NAND3 A B C Y VPWR VGND VPB VNB
XMN0 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN1 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 N2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
