* kitedge_DCGEN_X1: the detection-clock generator of kitedge_RZ2DFF (one flop), drawn as a
* block of that cell (not a library cell of its own: a group of RZ2DFFS shares
* kitedge_DCGEN). Same circuit as kitedge_DCGEN (see its header: DC = NAND(CLK, S2), two
* stages slow on the edge that times the DC low pulse, starved by always-on long devices)
* with one minimum NAND finger for the DC gates of one flop; the starving devices are
* sized so that the DC low pulse covers the one flop's detector response at every
* corner (kitedge.checks.razor_mc measures the margin).
* hvt: none used.
.subckt kitedge_DCGEN_X1 CLK DC VPWR VGND VPB VNB
* local clock inverter
XMN0 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 1, CKN -> S1: slow rise (pull-up starved by XMP2)
XMN1 S1 CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 S1 CKN SP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 SP VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=1.15
* stage 2, S1 -> S2: slow fall (pull-down starved by XMN2)
XMP3 S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN3 S2 S1 SN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 SN VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=1.15
* DC = NAND(CLK, S2), one finger
XMN4 DC CLK P1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 P1 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 DC S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* Wiring load the delay is designed on (pre-layout estimate, not a device): the two
* stages are starved, so their delay is their current into the load of S1 and S2, most of
* which is the nodes' wiring and junctions. Without it this netlist's DC pulse would end
* before the detector's response (measured); the extracted cell carries the real load.
* LVS compares devices only: kitedge.checks.lvs drops C elements from the schematic (an
* lvs-style extraction holds no capacitor).
CS1 S1 VGND 2f
CS2 S2 VGND 2f
.ends
