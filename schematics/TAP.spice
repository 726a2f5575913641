* kitedge_TAP: well and substrate tap, no devices. In layout VPB is strapped to VPWR
* and VNB to VGND, so extraction merges them: the schematic has ports VPWR VGND only.
.subckt kitedge_TAP VPWR VGND
.ends
