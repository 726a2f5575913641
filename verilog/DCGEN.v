// kitedge_DCGEN: Razor II detection-clock generator for kitedge_RZ2DFFS.
// DC = 1 except a low pulse of T_DC ns starting at every CLK rise (schematic: NAND of
// CLK and CLK inverted and delayed by starved stages; the pulse per corner and load is in
// the Liberty's CLK->DC arcs, which the extracted-netlist check feeds into T_DC). A CLK
// high time shorter than T_DC ends the pulse early (DC = NAND(CLK, delayed !CLK)).
// Functional model, no specify; power pins only with USE_POWER_PINS.
`timescale 1ns/1ps
module kitedge_DCGEN #(parameter real T_DC = 0.45) (
    input CLK, output DC
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg clkd = 1'b0;
    always @(CLK) clkd <= #(T_DC) CLK;   // transport delay
    assign DC = !(CLK && !clkd);
endmodule
