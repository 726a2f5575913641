* kitedge_DCGEN: shared detection-clock generator for kitedge_RZ2DFFS, one per group of up
* to EIGHT flops on the same CLK (kitedge_RZ2DFF holds its own one-flop version,
* schematics/DCGEN_X1.spice, same devices, one NAND finger of minimum width).
* DC = NAND(CLK, S2), S2 = CLK inverted and delayed by CKN -> S1 -> S2, so DC is high except
* a low pulse after every CLK rise; the pulse masks the transition detector while the
* clock edge moves the latch node and the detector's own response to it.
* Only the falling edge of S2 (after a CLK RISE) times the pulse; the other edges only
* have to be back before the next rise. So the two delay stages are slow on that edge
* only, by a series device whose gate sits at a rail ("starved"): S1 rises through
* XMP1 + XMP2 (XMP2 a long pfet, gate VGND, always on), S2 falls through XMN3 + XMN2
* (XMN2 a long nfet, gate VPWR). A starving device's gate never switches, so the delay
* costs no clock energy beyond the two small nodes S1, S2 (the earlier long-L inverters
* loaded the clock with their whole gate area and burned crowbar current: 51 fJ of the
* old RZ2DFF's 138). The delay follows the kit's short-channel devices over the corners
* as the detector's delay chain does.
* The NAND is two fingers (series nfets, parallel pfets per finger; series nodes P1, P2)
* for the DC pins of eight kitedge_RZ2DFFS (two gates each: footer nfet 0.65, precharge
* pfet 0.42) plus the group's DC wiring.
* hvt: none used.
.subckt kitedge_DCGEN CLK DC VPWR VGND VPB VNB
* local clock inverter
XMN0 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 1, CKN -> S1: slow rise (pull-up starved by XMP2)
XMN1 S1 CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 S1 CKN SP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 SP VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.8
* stage 2, S1 -> S2: slow fall (pull-down starved by XMN2)
XMP3 S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN3 S2 S1 SN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 SN VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.8
* DC = NAND(CLK, S2), two fingers
XMN4 DC CLK P1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN5 P1 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN6 DC CLK P2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN7 P2 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP4 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP5 DC S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP6 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP7 DC S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
* Wiring load the delay is designed on (pre-layout estimate, not a device): the two
* stages are starved, so their delay is their current into the load of S1 and S2, most of
* which is the nodes' wiring and junctions. Without it this netlist's DC pulse would end
* before the detector's response (measured); the extracted cell carries the real load.
* LVS compares devices only: kitedge.checks.lvs drops C elements from the schematic (an
* lvs-style extraction holds no capacitor).
CS1 S1 VGND 2f
CS2 S2 VGND 2f
.ends
