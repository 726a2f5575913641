// Yosys latch map: $_DLATCH_P_ -> LATCHP (transparent while G = 1),
// $_DLATCH_N_ -> LATCHN (transparent while GN = 0).
module $_DLATCH_P_(input E, input D, output Q);
    kitedge_LATCHP _TECHMAP_REPLACE_ (.D(D), .G(E), .Q(Q));
endmodule

module $_DLATCH_N_(input E, input D, output Q);
    kitedge_LATCHN _TECHMAP_REPLACE_ (.D(D), .GN(E), .Q(Q));
endmodule
