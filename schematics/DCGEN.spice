* kitedge_DCGEN: shared detection-clock generator for kitedge_RZ2DFFS.
* DC = NAND(CLK, S2), S2 = CLK inverted and delayed by CKN -> S1 -> S2, so DC is high
* except a low pulse of ~(CKN + S1 + S2 + NAND) after every CLK rise (tt ~0.37 ns).
* The delay comes from two long-channel (L = 0.55 um) inverters: cheap in area and in
* energy (no capacitor loading of the clock: a DC generator made slow by wide capacitive
* loads would cost more clock energy per cycle than the whole flop).
* The NAND is two fingers (series nfets 2 x 0.65 per input, pfets 2 x 1.0 per input) to
* drive the DC pins of at least four kitedge_RZ2DFFS (two gates each: footer nfet 0.65,
* precharge pfet 0.64) plus local wiring.
* Each NAND finger has its own series node (P1, P2): the layout keeps the two n stacks
* apart (S2 outer, CLK inner, VGND strips at the ends).
* hvt: none used.
.subckt kitedge_DCGEN CLK DC VPWR VGND VPB VNB
* local clock inverter
XMN0 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slow chain CKN -> S1 -> S2 (long L)
XMN1 S1 CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMP1 S1 CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.55
XMN2 S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMP2 S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.55
* DC = NAND(CLK, S2), two fingers
XMN3 DC CLK P1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 DC CLK P2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 P1 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 P2 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP4 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP5 DC S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP6 DC S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
