* DAMAGED on purpose (test case): kitedge_DFF with the D and CLK inputs swapped inside the
* cell (the clock inverter is driven by D, the master gate passes CLK). Ports keep their names,
* so the by-name instantiation of the check sees a cell with D and CLK exchanged.
* The logic-equivalence check must report mismatches.
.subckt kitedge_DFF D CLK Q VPWR VGND VPB VNB
* clock inverters
XMN0 CKN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CKN D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 CK CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CK CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: input transmission gate
XMN2 CLK CKN M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 CLK CK M1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: storage inverter
XMN3 M2 M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 M2 M1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: clocked feedback inverter, on while CLK = 1
XMP4 F1 M2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 M1 CKN F1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 M1 CK F2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 F2 M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave: transmission gate
XMN6 M2 CK S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 M2 CKN S1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave: storage inverter
XMN7 S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave: clocked feedback inverter, on while CLK = 0
XMP8 F3 S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP9 S1 CK F3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN8 S1 CKN F4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 F4 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
XMN10 Q S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 Q S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
