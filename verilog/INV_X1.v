// kitedge_INV_X1: Y = !A
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_INV_X1 (
    input A, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~A;
endmodule
