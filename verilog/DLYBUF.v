// kitedge_DLYBUF: X = A, delay buffer for hold fixing (delay only in Liberty/SDF)
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_DLYBUF (
    input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A;
endmodule
