* kitedge_BUF_X2: X = A. Small input inverter (A -> AN) then a 2-finger output inverter.
.subckt kitedge_BUF_X2 A X VPWR VGND VPB VNB
* stage 1: small inverter
XMN0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* stage 2: X2 inverter, 2 fingers
XMN1 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
