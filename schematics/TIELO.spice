* kitedge_TIELO: LO = 0. A diode-connected pfet (gate = drain = PH) holds PH near VPWR;
* PH gates the nfet that ties LO to VGND. No gate sees a rail directly.
.subckt kitedge_TIELO LO VPWR VGND VPB VNB
XMP0 PH PH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN0 LO PH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
