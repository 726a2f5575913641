# Kitedge schematics

Hand-written transistor-level SPICE for the first-release non-Razor cells. Written from
the cell function alone: not derived from any layout, not copied from `sky130_fd_sc_*`.
The functional Verilog models are in `../verilog/`.

## Conventions

- **One file, one subckt**: `schematics/<CELL>.spice` holds `.subckt kitedge_<CELL>`.
- **Port order**: inputs, outputs, `VPWR VGND VPB VNB` (exception: TAP, below).
  Users of these netlists should still instantiate by port name (read the `.subckt`
  line), as `kitedge.checks.logic_equiv` does, because Magic's extracted order differs.
- **Units**: `w` and `l` in um, for the kit's `.option scale=1.0u` (the units Magic's
  `ext2spice` writes by default). A deck that includes these files must set
  `.option scale=1.0u`.
- **Fingers: one device per finger.** A transistor of N fingers is written as N separate
  devices, each with `w` = the per-finger width, no `nf` and no `mult`. This is what
  Magic's `ext2spice lvs` emits for a fingered layout device; netgen's sky130 setup
  combines the parallel devices on both sides, so the comparison is like for like.
  Example: INV_X2 = `XMN0`, `XMN1` (each w=0.65) and `XMP0`, `XMP1` (each w=1.0).
- **Devices**: `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` only; every nfet
  has w >= 0.42 (an nfet narrower than 0.42 inside `areaid.standardc` would extract as
  `sky130_fd_pr__special_nfet_01v8`, so any such device would have to carry that
  name; none is used). No `pfet_01v8_hvt` is used in this release. L >= 0.15 everywhere.
  Bodies: nfet on `VNB`, pfet on `VPB`.
- Device names: `XMN<k>` nfet, `XMP<k>` pfet; inner nets are named in each file's header.

## TAP and FILL

- **TAP** (`kitedge_TAP VPWR VGND`): no devices. In layout the tap straps the n-well
  (VPB) to VPWR and the substrate (VNB) to VGND, so Magic's extraction merges VPB into
  VPWR and VNB into VGND. A SPICE subckt cannot short two ports without a device, so
  the schematic has ports **VPWR VGND only**, matching what extraction gives. LVS of the
  tap compares a deviceless two-port against a deviceless two-port.
- **FILL1/2/4** (`VPWR VGND VPB VNB`): no devices, four ports (well and substrate are
  not tapped in a filler).

## Cells, transistor counts and sizes (W/L in um, per finger)

| Cell | Devices | Structure and sizes |
|---|---|---|
| INV_X1 | 2 | n 0.65/0.15, p 1.0/0.15 |
| INV_X2 | 4 | 2 fingers of INV_X1 |
| INV_X4 | 8 | 4 fingers of INV_X1 |
| BUF_X2 | 6 | inv n 0.42 / p 0.64, then X2 inv (2 x n 0.65, 2 x p 1.0) |
| DLYBUF | 8 | 4 inverters: n 0.42/p 0.64 (L 0.15); two long-L stages n 0.42/p 0.64 at L 0.55; output n 0.65/p 1.0. Measured tt, 0.1 ns in slew, 5 fF: 0.40 ns rise, 0.37 ns fall (INV_X1: 0.04 ns) |
| TIEHI | 2 | diode nfet 0.42 (gate=drain=NL) drives pfet 0.64 gate; HI from pfet |
| TIELO | 2 | diode pfet 0.64 (gate=drain=PH) drives nfet 0.42 gate; LO from nfet |
| TAP, FILL1/2/4 | 0 | see above |
| NAND2 | 4 | series n 0.65 x2 (A at Y), parallel p 1.0 x2 |
| NOR2 | 4 | parallel n 0.65 x2, series p 1.0 x2 (A at Y) |
| XOR2 | 12 | 12T static: input inverters n 0.42/p 0.64 for A and B; pull-down (A.B)+(AN.BN) n 0.65; pull-up (A,BN)+(AN,B) series pairs p 1.0 |
| OR4 | 10 | NOR4 (4 parallel n 0.42, 4 series p 1.0, A at output) + inverter n 0.65/p 1.0 |
| NAND3 / NAND4 | 6 / 8 | series n 0.84 (A at Y), parallel p 1.0 |
| NOR3 / NOR4 | 6 / 8 | parallel n 0.65, series p 1.26 (A at Y) |
| AOI21 | 6 | n: A1-A2 series (A1 at Y) parallel B1, 0.65; p: A1 parallel A2 (VPWR to P1) then B1, 1.0 |
| OAI21 | 6 | n: A1 parallel A2 (N1 to VGND) then B1 (Y to N1), 0.65; p: A1-A2 series (A1 at Y) parallel B1, 1.0 |
| AOI22 | 8 | n: A1-A2 series parallel B1-B2 series, 0.65; p: A pair parallel (VPWR to P1) then B pair parallel (P1 to Y), 1.0 |
| OAI22 | 8 | n: A pair parallel (Y to N1) then B pair parallel (N1 to VGND), 0.65; p: A1-A2 series parallel B1-B2 series, 1.0 |
| AOI211 | 8 | n: A1-A2 series parallel B1 parallel C1, 0.65; p: A pair parallel (VPWR to P1), B1 (P1 to P2), C1 (P2 to Y), 1.26 |
| OAI211 | 8 | n: C1 (Y to N2), B1 (N2 to N1), A pair parallel (N1 to VGND), 0.65; p: A1-A2 series parallel B1 parallel C1, 1.0 |
| AND2 / AND3 | 6 / 8 | NAND2 (n 0.65, p 1.0) / NAND3 (n 0.55, p 0.64), A at XN, + inverter n 0.65/p 1.0 |
| OR2 / OR3 | 6 / 8 | NOR2 (n 0.65, p 1.0) / NOR3 (n 0.42, p 1.0), A at XN, + inverter n 0.65/p 1.0 |
| LATCHP | 14 | G -> CKN -> CK clock inverters (n 0.42/p 0.64); TG D->M1 (n 0.42/p 0.64) on while G=1; inv M1->M2 (n 0.42/p 0.64); clocked feedback inv M2->M1 on while G=0 (4 devices, 0.42); output inv M2->Q (n 0.65/p 1.0) |
| LATCHN | 14 | as LATCHP with GN -> CK -> CKN, so the gate is on while GN=0 |
| DFF | 22 | clock inverters CLK -> CKN -> CK; master = TG (on CLK=0) + inv + clocked feedback inv (on CLK=1); slave = TG (on CLK=1) + inv + clocked feedback inv (on CLK=0); output inv S1 -> Q (n 0.65/p 1.0). Inner devices n 0.42, p 0.64 (TG, inv) / 0.42 (keepers) |

In the DFF the master gate closes on CKN falling, one inverter delay before the slave
gate opens on CK rising, so master and slave are never transparent together at the
rising edge.

## Checks

`tests/test_schematics.py` checks device names and sizes, port order and device counts,
and runs every logic cell at tt through `kitedge.checks.logic_equiv.compare`
(ngspice transient vs. Icarus on the Verilog model, every output at every step, within
10 % of the rails). All logic cells also pass at ss, ff, sf and fs (run by hand with
`python -m kitedge.checks.logic_equiv CELL --corner ss`). Damaged netlists in
`tests/cases/schematics/` (DFF with D and CLK swapped inside the cell, XOR2 with inner
node P2 cut) must be reported as mismatching.
