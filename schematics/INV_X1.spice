* kitedge_INV_X1: Y = !A. Hand-written schematic. 2 devices.
.subckt kitedge_INV_X1 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
