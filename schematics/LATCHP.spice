* kitedge_LATCHP: positive (high-transparent) D latch. Q follows D while G = 1 and
* holds while G = 0. Q has the polarity of D.
*   G -> CKN -> CK      local clock inverters (CK = G, buffered)
*   D -> M1             transmission gate, on while CK = 1
*   M1 -> M2            storage inverter
*   M2 -> M1            clocked feedback inverter (keeper), on while CK = 0
*   M2 -> Q             output inverter
.subckt kitedge_LATCHP D G Q VPWR VGND VPB VNB
* clock inverters
XMN0 CKN G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CKN G VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 CK CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CK CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* input transmission gate
XMN2 D CK M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 D CKN M1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* storage inverter
XMN3 M2 M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 M2 M1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* clocked feedback inverter
XMP4 F1 M2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 M1 CK F1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 M1 CKN F2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 F2 M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
XMN6 Q M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 Q M2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
