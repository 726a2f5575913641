// kitedge_LATCHP: transparent-high D latch: Q follows D while G = 1, holds while G = 0
// Functional model (zero delay). Power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_LATCHP (
    input D, input G, output reg Q
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    always @* if (G) Q = D;
endmodule
