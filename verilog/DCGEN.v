// kitedge_DCGEN: Razor II detection-clock generator for kitedge_RZ2DFFS.
// DC = 1 except a low pulse of T_DC ns starting at every CLK rise (schematic: NAND of
// CLK and CLK inverted/delayed by a long-L chain; tt ~0.37 ns). A CLK high time shorter
// than T_DC ends the pulse early (DC = NAND(CLK, delayed !CLK)).
// Functional model, no specify; power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_DCGEN #(parameter real T_DC = 0.37) (
    input CLK, output DC
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg clkd = 1'b0;
    always @(CLK) clkd <= #(T_DC) CLK;   // transport delay
    assign DC = !(CLK && !clkd);
endmodule
