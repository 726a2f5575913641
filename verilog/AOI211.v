// kitedge_AOI211: Y = !((A1 & A2) | B1 | C1)
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_AOI211 (
    input A1, input A2, input B1, input C1, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign Y = ~((A1 & A2) | B1 | C1);
endmodule
