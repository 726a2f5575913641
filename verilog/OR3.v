// kitedge_OR3: X = A | B | C
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_OR3 (
    input A, input B, input C, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign X = A | B | C;
endmodule
