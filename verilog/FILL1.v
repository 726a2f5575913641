// kitedge_FILL1: no logic function (physical-only cell). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_FILL1 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
endmodule
