// kitedge_NOR3: Y = !(A | B | C)
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_NOR3 (
    input A, input B, input C, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~(A | B | C);
endmodule
