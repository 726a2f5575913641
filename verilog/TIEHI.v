// kitedge_TIEHI: HI = 1
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_TIEHI (
    output HI
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign HI = 1'b1;
endmodule
