* kitedge_TIEHI: HI = 1. A diode-connected nfet (gate = drain = NL) holds NL near VGND;
* NL gates the pfet that ties HI to VPWR. No gate sees a rail directly.
.subckt kitedge_TIEHI HI VPWR VGND VPB VNB
XMN0 NL NL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 HI NL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
