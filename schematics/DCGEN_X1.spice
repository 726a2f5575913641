* kitedge_DCGEN_X1: the detection-clock generator of kitedge_RZ2DFF (one flop), drawn as a
* block of that cell (not a library cell of its own: a group of RZ2DFFS shares
* kitedge_DCGEN, the same circuit with a stronger tail and NAND).
* DC = NAND(CLK, S), S = CLK inverted and delayed by five stages (D1 .. D4, S): DC is high
* except a low pulse after every CLK rise; the pulse masks the transition detector while
* the clock edge moves the latch node and the detector's own response to it, and
* precharges the detector's dynamic node. Only the falling edge of S after a CLK RISE
* times the pulse; the other edges only have to be back before the next rise.
* Issue 19: the pulse is timed by LOGIC, a replica of what it must outlast. The detector's
* response to the clock edge is CLK -> N (the latch's transmission gate) -> NB -> X1 -> X2
* -> X3, short-channel gates loaded by gates and wiring; the pulse end is CLK -> D1 -> D2
* -> D3 -> D4 -> S -> DC, short-channel gates of the same devices, so both follow the
* silicon alike over process, temperature and supply. The earlier generator timed the
* pulse with always-on long-channel (L 0.8 / 1.15) devices starving two stages: their
* current falls faster than a logic gate's as the supply drops or the silicon is slow and
* cold, and the pulse ate the window (2.8 FO4 at ss_mm 100 C 1.6 V, closed below 1.45 V).
* The delay per stage comes from two-high stacks (D1, D2, D3, S: both pull-up and pull-down
* stacked, so each column is one gate net and the cell is a static CMOS cell of the family
* generator kitedge/cells/cmos.py); D4 is a plain inverter. A stacked stage gives about
* four times the delay of an inverter for twice its input capacitance, so the chain costs
* fewer switched nodes than an inverter chain of the same delay (clock energy). The tail
* (S) is stacked too: it sets the margin of the pulse end over the detector's response
* end at about 1.8 FO4, >= 9.8 sigma at every sign-off condition (extracted RZ2DFF,
* kitedge.checks.razor_mc; the stage count was chosen on the extracted layout: one stage
* less left 5.3 sigma at ss_mm 100 C 1.6 V).
* Widths 0.5 um (not 0.42): the family generator's band wiring needs the taller strips.
* The NAND: series nfets 0.65, CLK pfet 0.5, S pfet 1.26 (the DC rise, which opens the
* window, is the S pfet charging the flop's footer and precharge gates and the DC wiring).
* hvt: none used.
.subckt kitedge_DCGEN_X1 CLK DC VPWR VGND VPB VNB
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
XMN6 D4 D3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP6 D4 D3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* S = !D4 (stacked; its fall after a CLK rise ends the pulse)
XMN7 S D4 SN VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMN8 SN D4 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP7 S D4 SP VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMP8 SP D4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* DC = NAND(CLK, S)
XMN9 DC CLK DP1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN10 DP1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMP10 DC S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
