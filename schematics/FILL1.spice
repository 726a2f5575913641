* kitedge_FILL1: filler, 1 site(s) wide, no devices.
.subckt kitedge_FILL1 VPWR VGND VPB VNB
.ends
