// kitedge_RZ2DFFS: Razor II flip-flop, detection clock DC as an input (from kitedge_DCGEN).
// Latch transparent while CLK = 1 (Q follows D; Q = D at the CLK rise for data meeting
// setup). Transition detector on the latch node: a change of Q (latch node N) while
// DC = 1 sets ERR; DC = 0 clears ERR and masks the detector (precharge). With the
// DCGEN waveform (DC low for a short pulse after each CLK rise) the error window runs from
// DC rising to CLK falling. ERR is x until DC first goes low.
// Functional model, no specify; power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_RZ2DFFS (
    input D, input CLK, input DC, output reg Q, output reg ERR
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    initial ERR = 1'bx;
    always @* if (!DC) ERR = 1'b0;
    always @* if (CLK) begin
        if (DC && (D !== Q) && (Q !== 1'bx)) ERR = 1'b1;
        Q = D;
    end
endmodule
