* PLANTED FAULT (kitedge.checks.razor_mc.plant_dc_stuck): copy of RZ2DFF.spice with the DC gate of the 2 transition-detector devices cut and tied to VPWR (DC stuck at 1).
* kitedge_RZ2DFF: Razor II flip-flop (Das et al., ISSCC 2008, Fig. 22.1.1), with its own
* detection-clock (DC) generator. One positive (high-transparent) latch + a transition
* detector (TD) that watches latch node N while DC = 1.
*
* Built as kitedge_DCGEN + kitedge_RZ2DFFS (flat, same devices and sizes as those two
* schematics; the layout abuts the two cells and flattens them). Why: one DC generator
* design (the shared DCGEN, sized to drive four RZ2DFFS, is the only one to characterise
* and verify) and routing (the RZ2DFFS layout brings DC out on li1 at its right edge, next
* to DCGEN's DC pin; the earlier private 8-device generator had to reach CLK on the
* far side of the latch's met1 jumper). The DCGEN part keeps its own clock inverter
* (DCKN) and series nodes (DP1, DP2); it is larger than the old private generator
* (two NAND fingers) and loads DC with one flop only.
* Transistor counts vs the paper (Razor II, ISSCC 2008): RZ2DFF 46 here (DCGEN 14 +
* RZ2DFFS 32) vs 47; RZ2DFFS 32 vs 39 (the paper's flop with a shared DC generator).
*
* Contract: for D settled before CLK rises (setup, 0.05 ns) Q is D sampled at the rising
* edge, as a positive-edge flip-flop. The latch stays transparent while CLK = 1:
*   - D that changes after CLK rises but early enough that the TD has finished
*     responding before DC rises is captured late WITHOUT error (borrowing region);
*   - D that changes between DC rising and CLK falling (minus the latch setup) moves N
*     while the TD is enabled: ERR is raised and Q ends at the late value.
* Hold (short-path) constraint imposed by the window: the earliest next-cycle data must
* not reach D before CLK falls (+ hold), or it is flagged as an error (and captured).
*
* ERR is a LATCHED flag: DYN is precharged (ERR = 0) during the DC low pulse just after
* every CLK rise; a pulse of the TD during DC = 1 discharges DYN (ERR = 1), and a full
* keeper holds that state until the next DC low pulse (i.e. ~0.1 ns after the next CLK
* rise). kitedge_ERRSYNC samples it at that next CLK rise.
*
* Nets:
*   CKN, CK      local clock inverters (CK = CLK buffered)
*   N            latch node (polarity of D), NB = !N storage inverter output
*   F1, F2       clocked feedback (keeper) inverter inner nodes, keeper on while CLK = 0
*   DCKN, S1, S2 DC generator (kitedge_DCGEN): own clock inverter and slow chain
*                DCKN -> S1 -> S2 (long-L L = 0.55: cheap delay, no capacitor loading of
*                the clock)
*   DC           = NAND(CLK, S2) (two fingers, series nodes DP1, DP2): high except a low
*                pulse of ~(DCKN + S1 + S2 + NAND) after CLK rises; the pulse masks the
*                normal clock-to-N transition
*   X1, X2, X3   TD delay chain from NB (X1 = N delayed, X2 = NB delayed, X3 = N delayed)
*   P1, P2       pulse stacks: N rising -> (N, X2) both high for ~3 gate delays;
*                N falling -> (NB, X3) both high for ~3 gate delays
*   FT           footer node (nfet gated by DC): stacks and the nfet keeper evaluate
*                only while DC = 1
*   DYN          dynamic node, precharged while DC = 0
*   K            = !DYN (keeper inverter, internal); keepers: pfet (gate K, weak, L 0.5)
*                holds DYN high, nfet (gate K, via the DC footer) holds DYN low, so the
*                flag is static (no leakage limit on how long it is held)
*   ERR          = !DYN, separate output inverter (the ERR load does not slow the
*                regeneration of DYN/K)
* hvt: none used. The only leakage-sensitive node would be DYN in the error state if it
* had a half (pfet-only) keeper: the off precharge pfet would then leak it back up over
* a long cycle and a pfet_01v8_hvt precharge device would be needed. The full keeper
* (nfet keeper through the DC footer) holds DYN low statically, so standard-Vt pull-ups
* are used everywhere and no hvtp implant is required in the layout.
.subckt kitedge_RZ2DFF D CLK Q ERR VPWR VGND VPB VNB
* DC generator (kitedge_DCGEN): clock inverter, slow chain DCKN -> S1 -> S2 (long L)
XMN22 DCKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP22 DCKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN23 S1 DCKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMP23 S1 DCKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.55
XMN24 S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMP24 S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.55
* DC generator: DC = NAND(CLK, S2), two fingers
XMN25 DC CLK DP1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN26 DC CLK DP2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN27 DP1 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN28 DP2 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP25 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP26 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP27 DC S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP28 DC S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* clock inverters
XMN0 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 CK CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CK CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* latch: input transmission gate, on while CLK = 1
XMN2 D CK N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 D CKN N VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* latch: storage inverter N -> NB
XMN3 NB N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 NB N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* latch: clocked feedback inverter NB -> N, on while CLK = 0
XMP4 F1 NB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 N CK F1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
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
XMN12 X2 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN13 X3 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* TD pulse stacks DYN -> FT: (N, X2) for N rising, (NB, X3) for N falling
XMN14 DYN N P1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMN15 P1 X2 FT VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMN16 DYN NB P2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMN17 P2 X3 FT VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
* TD footer (evaluates while DC = 1) and precharge (while DC = 0)
XMN18 FT VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP14 DYN VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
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
.ends
