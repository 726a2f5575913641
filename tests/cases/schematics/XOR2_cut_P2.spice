* DELIBERATE TEST BUG (tests/test_schematics.py): a damaged copy, never a cell of the library.
* DAMAGED on purpose (test case): kitedge_XOR2 with inner node P2 cut: XMP5's drain sits
* on a dangling node P2_CUT, so the pull-up for A=1, B=0 is open and Y floats there.
.subckt kitedge_XOR2 A B Y VPWR VGND VPB VNB
* input inverters
XMN0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* pull-down network
XMN2 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 Y AN N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 N2 BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-up network
XMP2 Y A P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3 P1 BN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP4 Y AN P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP5 P2_CUT B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
