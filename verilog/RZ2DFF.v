// kitedge_RZ2DFF: Razor II flip-flop with internal detection clock (behavioural model).
// Latch transparent while CLK = 1: Q = D sampled at the CLK rise for data meeting setup;
// Q keeps following D while CLK = 1 (late data is captured).
// Detection clock: low for T_DC ns after every CLK rise (the cell's DC low pulse: its
// end per corner is in reports/razor_mc.md), high otherwise. A change of D while CLK = 1 and DC = 1 (the error
// window, DC rise .. CLK fall) sets ERR; ERR is held until the next CLK rise, where it
// is cleared (the schematic clears it ~0.1 ns after the rise: sample ERR with
// kitedge_ERRSYNC at that rise). A change of D while DC is still low after the rise is
// captured without error (borrowing region). ERR is x until the first CLK rise.
// Functional model, no specify; power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_RZ2DFF #(parameter real T_DC = 0.49) (
    input D, input CLK, output reg Q, output reg ERR
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg dc = 1'b1;
    initial ERR = 1'bx;
    always @(posedge CLK) begin
        dc = 1'b0;
        ERR = 1'b0;
        Q = D;
    end
    always @(posedge CLK) begin : dc_rise
        #(T_DC) dc = 1'b1;
    end
    always @(D) if (CLK) begin
        if (dc && (D !== Q)) ERR = 1'b1;
        Q = D;
    end
endmodule
