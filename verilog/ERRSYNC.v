// kitedge_ERRSYNC: Razor II error synchroniser: ERR_OUT = ERR_IN sampled at the rising
// edge of CLK (master latch open while CLK = 0, slave latch open while CLK = 1).
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_ERRSYNC (
    input ERR_IN, input CLK, output reg ERR_OUT
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    always @(posedge CLK) ERR_OUT <= ERR_IN;
endmodule
