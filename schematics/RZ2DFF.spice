* kitedge_RZ2DFF: Razor II flip-flop (Blaauw et al., ISSCC 2008, Fig. 22.1.1) with its own
* detection-clock (DC) generator: kitedge_RZ2DFFS (latch, one local clock inverter,
* transition detector) + kitedge_DCGEN_X1 (the one-flop DC generator), flat, same devices
* and sizes as those two schematics; the layout abuts the two blocks and flattens them.
* See schematics/RZ2DFFS.spice for the contract (positive-edge flop for D settled before
* the rise; borrowing while DC is low; a change of N while DC = 1 raises the latched ERR;
* the hold constraint the window imposes) and schematics/DCGEN.spice for the generator
* (DC = NAND(CLK, S2), two delay stages starved on the edge that times the pulse).
* The DC generator keeps its own clock inverter (DCKN): sharing the latch's CKN would save
* about one inverter's switching but needs a second clock route across the detector.
* Transistor counts vs the paper (Razor II, ISSCC 2008): RZ2DFF 42 here (DCGEN_X1 12 +
* RZ2DFFS 30) vs 47; RZ2DFFS 30 vs 39 (the paper's flop with a shared DC generator).
* hvt: none used (full keeper on DYN; see kitedge_RZ2DFFS).
.subckt kitedge_RZ2DFF D CLK Q ERR VPWR VGND VPB VNB
* DC generator (kitedge_DCGEN_X1; its CKN is DCKN here, its P1 DP1)
* local clock inverter
XMN22 DCKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP22 DCKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 1, CKN -> S1: slow rise (pull-up starved by XMP2)
XMN23 S1 DCKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP23 S1 DCKN SP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP24 SP VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=1.15
* stage 2, S1 -> S2: slow fall (pull-down starved by XMN2)
XMP25 S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN24 S2 S1 SN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN25 SN VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=1.15
* DC = NAND(CLK, S2), one finger
XMN26 DC CLK DP1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN27 DP1 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP26 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP27 DC S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* local clock inverter (one: the TG nfet and the keeper pfet take CLK itself)
XMN0 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* latch: input transmission gate, on while CLK = 1
XMN2 D CLK N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 D CKN N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* latch: storage inverter N -> NB
XMN3 NB N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 NB N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* latch: clocked feedback inverter NB -> N, on while CLK = 0
XMP4 F1 NB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 N CLK F1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 N CKN F2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 F2 NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter X2 -> Q (Q = N): Q is taken off the TD delay chain, two inverters after
* NB, so Q never changes before the detector has seen N move. With Q driven from NB an
* upset of N in the ~0.2 ns before a CLK rise turned Q wrong before the rise while the
* flag (NB -> DYN -> ERR, one stage more than NB -> Q) reached ERRSYNC after its master
* had closed; the DC low pulse then cleared it (kitedge.checks.razor_seu, issue 5).
* Cost: clock-to-Q two inverter delays longer (see the Liberty).
XMN6 Q X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 Q X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* TD delay chain NB -> X1 -> X2 -> X3
XMN11 X1 NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 X1 NB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN12 X2 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN13 X3 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* TD pulse stacks DYN -> FT: (N, X2) for N rising, (NB, X3) for N falling
XMN14 DYN N P1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMN15 P1 X2 FT VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMN16 DYN NB P2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMN17 P2 X3 FT VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
* TD footer (evaluates while DC = 1) and precharge (while DC = 0)
XMN18 FT DC VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP14 DYN DC VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* keeper inverter DYN -> K (K = error, internal only: regeneration does not wait for the
* ERR output load) and full keeper: pfet (gate K) holds DYN high, nfet (gate K, through
* the DC footer) holds DYN low
XMN19 K DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP15 K DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP16 DYN K VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.50
XMN20 DYN K FT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ERR output inverter DYN -> ERR
XMN21 ERR DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP17 ERR DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* Wiring load the delay is designed on (pre-layout estimate, not a device): the two
* stages are starved, so their delay is their current into the load of S1 and S2, most of
* which is the nodes' wiring and junctions. Without it this netlist's DC pulse would end
* before the detector's response (measured); the extracted cell carries the real load.
* LVS compares devices only: kitedge.checks.lvs drops C elements from the schematic (an
* lvs-style extraction holds no capacitor).
CS1 S1 VGND 2f
CS2 S2 VGND 2f
.ends
