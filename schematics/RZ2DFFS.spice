* kitedge_RZ2DFFS: Razor II flip-flop with a SHARED detection clock: the latch, one local
* clock inverter and the transition detector (TD), with DC an input pin driven by one
* kitedge_DCGEN per group of (up to) eight flops on the same CLK (kitedge_RZ2DFF holds its
* own, smaller generator, kitedge_DCGEN_X1).
* Contract: for D settled before CLK rises Q is D sampled at the rising edge, as a
* positive-edge flip-flop. The latch stays transparent while CLK = 1:
*   - D that changes after CLK rises but early enough that the TD has finished responding
*     before DC rises is captured late WITHOUT error (borrowing region);
*   - D that changes between DC rising and CLK falling (minus the latch setup) moves N
*     while the TD is enabled: ERR is raised and Q ends at the late value.
* Hold (short-path) constraint imposed by the window: the earliest next-cycle data must
* not reach D before CLK falls (+ hold), or it is flagged as an error (and captured).
* ERR is a LATCHED flag: DYN is precharged (ERR = 0) during the DC low pulse after every
* CLK rise; a pulse of the TD while DC = 1 discharges DYN (ERR = 1) and a full keeper holds
* it until the next DC low pulse; kitedge_ERRSYNC samples it at the next CLK rise. With DC
* held high every capture of a new value raises ERR; with DC held low ERR never rises.
* The TD also watches N while CLK = 0 (DC = 1): an upset of the latch node is flagged.
*
* Clock energy (issue 10): the clock is what a Razor flop pays for, not the detector.
*   - ONE local clock inverter CLK -> CKN: the TG nfet and the keeper pfet take CLK itself
*     (the earlier CLK -> CKN -> CK buffer toggled two nodes per edge);
*   - the TG pfet and the CKN inverter are minimum width (CKN loads only TG pfet + keeper
*     nfet);
*   - the DC pin loads only the footer and the precharge pfet (0.42, was 0.64): the DC net of
*     a group of eight is charged once per cycle per flop, so these two gates are the
*     per-bit share of the detection clock.
* Pulse stacks and footer stay 1.0: with 0.65 a slow late D (1.5 ns slew: N rises slowly,
* the stack A overlap of N and X2 conducts weakly) no longer discharged DYN against the
* keeper and the error was missed (measured on the extracted cell); they are also what
* makes the detector at least as sensitive as the latch to a particle strike on N.
* Q is driven from X2 (behind the detector's delay chain), so Q never changes before the
* detector has seen N move (soft errors just before a CLK rise, kitedge.checks.razor_seu).
* Nets: CKN local inverted clock; N latch node (polarity of D), NB = !N; F1, F2 clocked
* keeper inner nodes (keeper on while CLK = 0); X1, X2, X3 TD delay chain from NB (X1 = N,
* X2 = NB, X3 = N, each delayed); P1, P2 pulse-stack nodes: N rising -> (N, X2) both high for
* ~3 gate delays, N falling -> (NB, X3); FT footer node (nfet gated by DC); DYN dynamic node,
* precharged while DC = 0; K = !DYN (keeper inverter; pfet keeper, weak, L 0.5, holds DYN
* high, nfet keeper through the footer holds DYN low, so the flag is static); ERR = !DYN.
* NH, NL: the metastability detector's high- and low-threshold readers of N, NLB = !NL, PM
* the node of its stack (NH, NLB) between DYN and FT.
* hvt: none used (full keeper on DYN: nothing relies on an off pull-up leaking little).
.subckt kitedge_RZ2DFFS D CLK DC Q ERR VPWR VGND VPB VNB
* local clock inverter (one: the TG nfet and the keeper pfet take CLK itself)
XMN0 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* latch: input transmission gate, on while CLK = 1. pfet 0.65 um (was 0.42): the metastability
* detector's readers load N, and with the 0.42 pfet the latch's D -> NB delay grew by half, the
* guarded window fell below 3 FO4 and the false-error margin below 6 sigma at the slow
* conditions (razor_mc on the extracted cell, ss_mm -40 C: 2.4 FO4, 5.3 sigma). The nfet
* stays 0.42: the latch generator places n-gate contacts under the narrowest n diffusion.
XMN2 D CLK N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 D CKN N VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* latch: storage inverter N -> NB. Wider than the latch's other devices (issue 36): NB, which
* the detector reads (stack B, the delay chain), follows a struck N sooner, so the smallest
* flagged charge comes closer to the smallest that flips N (kitedge.checks.razor_seu,
* sensitivity); V_M 0.87 V at tt 25 C 1.8 V (0.89 V at 0.42 / 1.0), the cell no wider.
XMN3 NB N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP3 NB N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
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
* TD delay chain NB -> X1 -> X2 -> X3 (X2 drives the Q inverter, stack A and X3: wider)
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
* metastability detector (the Razor paper's, MICRO 2003, section 2.1: two readers of N of
* skewed switching points whose disagreement flags an indeterminate level; it flags a strike that leaves N between levels): NH, a
* high-threshold reader of N (strong pfet, long weak nfet: V_M 0.93 V at tt 25 C 1.8 V, the
* storage inverter's 0.87), and NL, a low-threshold reader (strong nfet, long weak pfet:
* 0.71 V), NLB = !NL. While N lies between the two,
* NH = 1 and NLB = 1, and the stack (NH, NLB) discharges DYN through the DC footer: N
* hovering near the latch's threshold after CLK falls (a strike that tips the closing latch),
* or still between levels when DC re-enables the detector, raises ERR even when the slow
* regenerative flip never makes the transition detector's pulse stacks overlap. svt only:
* the skew is by width and length. NH and NL drive only the detector (they are outside the
* data path of the soft-error criterion, spec seu.validity). Sizes: their gates load N
* (the latch's D -> NB delay grows), and the weak devices end the stack's response to a normal
* transition of N (NH falling for N rising, NLB falling for N falling), which must end before
* DC re-enables the detector (the Monte Carlo's false-error margin): long-L weak devices of
* L 0.5 (NH) and a 1.0 um pull-up are the compromise measured on the hand schematic (a
* 1.5 um / L 1.0 NH and a 1.0 um / L 0.5 NL gave margins of 2.8 / 1.3 sigma at tt / ss 100 C).
XMN22 NH N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMP19 NH N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* NL reader 1.2 / 0.42 L 0.25 (was 0.84 / 0.42 L 0.35): a stronger pull-up raises NL sooner
* after N falls at the clock, so NLB (the stack's late gate for N falling) lets go well before
* X3 (the pulse stack's) instead of beside it, and the wider nfet keeps NL's switching point
* where it was (0.71 V at tt 25 C 1.8 V, below the storage inverter's V_IL at every Monte
* Carlo condition). Extracted cell, fs_mm -40 C 1.8 V, 32 samples: X3 end - NLB end 15 / 17
* -> 50 / 15 ps (mean / sigma).
XMN23 NL N VGND VNB sky130_fd_pr__nfet_01v8 w=1.2 l=0.15
XMP20 NL N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
* NLB inverter 0.42 / 0.42 (a lower switching point than 0.42 / 0.64): NLB falls sooner after
* NL rises, so the stack lets go sooner after N falls at the clock (the falling direction set
* the false-error margin at ss_mm -40 C: 5.9 sigma with 0.64, 7.2 with 0.42, razor_mc 50 samples)
XMN24 NLB NL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP21 NLB NL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* Stack 0.65 / 0.65 (was 1.0 / 1.0): its diffusion on DYN, PM and FT is charged by the
* precharge pfet during the DC low pulse (the nfet keeper ties FT and PM to DYN), and with
* 1.0 the 8-bit bank (DCGEN + 8 RZ2DFFS) at ss_mm -40 C 1.6 V had samples whose DYN stayed
* below the keeper inverter's threshold at the end of the pulse, so ERR never cleared (6
* false errors, 2 of 80 bit-samples); 0 with 0.65 (razor_bank, 10 samples). Narrower also
* loads NLB less. It still beats the weak pfet keeper (0.42 / L 0.5) with N between levels.
XMN25 DYN NH PM VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN26 PM NLB FT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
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
* DC pull-up MP18 (gate CLK): while CLK = 0 it holds the detector's DC input at its
* enabling level (1), where the generator holds DC anyway, so a DC line cut between the
* generator and the detector, floating from any voltage, turns every captured change into
* a (false) error instead of switching the detector silently off. Off while CLK = 1, so it
* never conducts against the generator's DC low pulse (no current, no gate on a rail).
XMP18 DC CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
