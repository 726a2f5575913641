* kitedge_ERRSYNC: error synchroniser for Razor II flags. ERR_OUT = ERR_IN sampled at the
* rising edge of CLK (two latches in series = master-slave, same devices as kitedge_DFF).
* Use: ERR_IN = kitedge_RZ2DFF/RZ2DFFS ERR (or the OR of a stage's ERR flags), CLK = the
* stage clock. ERR is set at most until CLK falls (+ the TD response) and held until
* ~0.1 ns after the next CLK rise, so:
*   - the master latch (transparent while CLK = 0) follows ERR_IN during the whole low
*     phase and closes at the next CLK rise: a TD that went metastable at a window edge
*     (DYN partly discharged; its keeper + ERR inverter form a latch) has the rest of the
*     high phase plus the whole low phase to resolve before it is sampled;
*   - the slave latch (transparent while CLK = 1) then holds the sampled value, so a
*     master that itself samples a marginal level has the high phase to resolve
*     before ERR_OUT is used at the following edge (second latch of the double latching).
*   ERR_OUT is the stage error for the cycle before the last CLK rise, valid from
*   CLK rise + clk-to-q for one full cycle.
* Hold: ERR_IN must stay valid until the master closes (CKN falls ~1 inverter delay after
* CLK rises); the RZ2DFF flag clears only after DC falls + precharge + ERR inverter
* (>= 3 gate delays after CLK rises): the margin is measured in kitedge.checks.razor_mc.
*   CLK -> CKN -> CK    local clock inverters
*   master: ERR_IN -> M1 TG (on while CLK = 0), M1 -> M2 inverter, keeper on while CLK = 1
*   slave:  M2 -> S1 TG (on while CLK = 1), S1 -> S2 inverter, keeper on while CLK = 0
*   S1 -> ERR_OUT output inverter
.subckt kitedge_ERRSYNC ERR_IN CLK ERR_OUT VPWR VGND VPB VNB
* clock inverters
XMN0 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 CK CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CK CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: input transmission gate
XMN2 ERR_IN CKN M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ERR_IN CK M1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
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
XMN10 ERR_OUT S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 ERR_OUT S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
