// kitedge_DFF: positive-edge D flip-flop: Q = D sampled at the rising edge of CLK
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_DFF (
    input D, input CLK, output reg Q
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    always @(posedge CLK) Q <= D;
endmodule
