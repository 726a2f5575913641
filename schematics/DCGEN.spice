* kitedge_DCGEN: shared detection-clock generator for kitedge_RZ2DFFS, one per group of up
* to EIGHT flops on the same CLK (kitedge_RZ2DFF holds its own one-flop version,
* schematics/DCGEN_X1.spice: the same chain of logic stages with a smaller tail and NAND).
* DC = NAND(CLK, S), S = CLK inverted and delayed by five logic stages (D1 .. D4, S), so DC
* is high except a low pulse after every CLK rise; the pulse masks the transition
* detectors while the clock edge moves their latch nodes and their own response to it.
* Only the falling edge of S after a CLK RISE times the pulse; the other edges only have
* to be back before the next rise.
* Issue 19: the pulse is timed by logic (two-high stacked stages D1, D2, D3, S and the
* inverter D4, all short-channel devices), a replica of the CLK -> N -> NB -> X1 -> X2 ->
* X3 path it must outlast, so it follows the detector over process, temperature and supply
* (see schematics/DCGEN_X1.spice for why stacks and why not starved long devices).
* For eight flops the tail is stronger than DCGEN_X1's: D4 drives the wider S stage, and
* the NAND is two fingers (series nfets 1.0 per finger, CLK pfets 1.0, S pfets 2.0) for
* the DC pins of eight kitedge_RZ2DFFS (two gates each: footer nfet 1.0, precharge pfet
* 0.42; their DC pull-up MP18 is off during the pulse) plus the group's routed DC wiring.
* hvt: none used.
.subckt kitedge_DCGEN CLK DC VPWR VGND VPB VNB
* D1 = !CLK (stacked)
XMN0 D1 CLK D1N VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN1 D1N CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP0 D1 CLK D1P VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMP1 D1P CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* D2 = !D1 (stacked)
XMN2 D2 D1 D2N VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN3 D2N D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP2 D2 D1 D2P VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMP3 D2P D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* D3 = !D2 (stacked)
XMN4 D3 D2 D3N VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN5 D3N D2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP4 D3 D2 D3P VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMP5 D3P D2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* D4 = !D3
XMN6 D4 D3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XMP6 D4 D3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
* S = !D4 (stacked; its fall after a CLK rise ends the pulse)
XMN7 S D4 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP7 S D4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* DC = NAND(CLK, S), two fingers
XMN9 DC CLK DP1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN10 DP1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN11 DC CLK DP2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN12 DP2 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP9 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP10 DC S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP11 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP12 DC S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMN13 DC CLK DP3 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN14 DP3 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP13 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP14 DC S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
