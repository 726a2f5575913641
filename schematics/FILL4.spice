* kitedge_FILL4: filler, 4 site(s) wide, no devices.
.subckt kitedge_FILL4 VPWR VGND VPB VNB
.ends
