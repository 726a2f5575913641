// kitedge_TIELO: LO = 0
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_TIELO (
    output LO
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign LO = 1'b0;
endmodule
