// kitedge_NOR2: Y = !(A | B)
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_NOR2 (
    input A, input B, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~(A | B);
endmodule
