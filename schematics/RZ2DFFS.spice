* kitedge_RZ2DFFS: Razor II flip-flop with a SHARED detection clock: the latch, local
* clock inverters and transition detector (TD) of kitedge_RZ2DFF, with DC an input pin
* driven by one kitedge_DCGEN per group of (up to) four flops on the same CLK.
* Same contract as kitedge_RZ2DFF (see its header): positive-edge flip-flop for D
* settled before CLK rises; borrowing (late capture, no error) while DC is low after CLK
* rises; a transition of latch node N while DC = 1 raises ERR (latched flag, cleared by
* the DC low pulse, i.e. precharge of DYN while DC = 0). With DC held high permanently
* every capture of a new value would raise ERR; with DC held low ERR never rises.
* The TD also watches N while CLK = 0 (DC = 1): an upset of the latch node is flagged.
* Nets and device names: as kitedge_RZ2DFF (CKN, CK, N, NB, F1, F2, X1-X3, P1, P2, FT,
* DYN, K); the DC generator devices XMN7-10, XMP7-10 of RZ2DFF are absent here.
* hvt: none used (full keeper on DYN; see kitedge_RZ2DFF).
.subckt kitedge_RZ2DFFS D CLK DC Q ERR VPWR VGND VPB VNB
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
XMN18 FT DC VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP14 DYN DC VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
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
