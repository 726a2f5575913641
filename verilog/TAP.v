// kitedge_TAP: no logic function (physical-only cell). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_TAP (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND
`endif
);
endmodule
