// kitedge_LATCHN: transparent-low D latch: Q follows D while GN = 0, holds while GN = 1
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_LATCHN (
    input D, input GN, output reg Q
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    always @* if (!GN) Q = D;
endmodule
