// kitedge_NAND4: Y = !(A & B & C & D)
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_NAND4 (
    input A, input B, input C, input D, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~(A & B & C & D);
endmodule
