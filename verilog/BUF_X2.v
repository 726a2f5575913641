// kitedge_BUF_X2: X = A (2x drive)
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_BUF_X2 (
    input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A;
endmodule
