* kitedge_INV_X4: Y = !A. 4 fingers per type, one device per finger.
.subckt kitedge_INV_X4 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
