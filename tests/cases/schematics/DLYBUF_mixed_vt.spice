* DAMAGED on purpose (test case): kitedge_DLYBUF whose pull-ups mix flavours (stage 4
* pfet_01v8, the others pfet_01v8_hvt; hvt: this case tests the refusal). One hvtp shape over
* the pull-up half cannot draw that: kitedge.primitives.vt.pullup_device must refuse it.
.subckt kitedge_DLYBUF A X VPWR VGND VPB VNB
XMN0 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMP1 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.55
XMN2 N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMP2 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.55
XMN3 X N3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 X N3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
