* kitedge_FILL2: filler, 2 site(s) wide, no devices.
.subckt kitedge_FILL2 VPWR VGND VPB VNB
.ends
