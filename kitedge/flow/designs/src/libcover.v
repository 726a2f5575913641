// libcover: the Kitedge cells pipe8 does not need, so that the `make block` designs use every
// library cell at least once (tests/test_flow.py checks the union of the routed netlists).
//   LATCHP / LATCHN  from RTL latches (platform/cells_latch.v)
//   TIEHI / TIELO    from constant outputs (Yosys hilomap)
//   INV_X1/X2/X4, BUF_X2, DLYBUF, NAND2, NOR2, XOR2, OR4, AND3 (the one complex gate the
//   designs' synthesis did not pick): explicit instances keep_*,
//   dont_touch from floorplan on (designs/src/cover_keep.tcl), so that buffer removal
//   and resizing leave them as drawn here.
module libcover (
    input        clk,
    input        en,
    input  [3:0] d,
    output [3:0] q,
    output       hi,
    output       lo,
    output       z
);
    reg [3:0] lp, ln, r;
    always @* if (en)  lp = d;      // LATCHP
    always @* if (!en) ln = d;      // LATCHN
    always @(posedge clk) r <= lp ^ ln;
    assign q  = r;
    assign hi = 1'b1;
    assign lo = 1'b0;

    wire n1, n2, n3, b1, b2, x1, a1, o1, o2, o3;
    kitedge_INV_X1 keep_inv1 (.A(r[0]), .Y(n1));
    kitedge_INV_X2 keep_inv2 (.A(n1), .Y(n2));
    kitedge_INV_X4 keep_inv4 (.A(n2), .Y(n3));
    kitedge_BUF_X2 keep_buf  (.A(n3), .X(b1));
    kitedge_DLYBUF keep_dly  (.A(b1), .X(b2));
    kitedge_XOR2   keep_xor  (.A(b2), .B(r[1]), .Y(x1));
    kitedge_NAND2  keep_nand (.A(x1), .B(r[2]), .Y(a1));
    kitedge_NOR2   keep_nor  (.A(a1), .B(r[3]), .Y(o1));
    kitedge_OR4    keep_or4  (.A(o1), .B(lp[0]), .C(ln[1]), .D(en), .X(o2));
    kitedge_AND3   keep_and3 (.A(o2), .B(lp[2]), .C(ln[3]), .X(o3));
    reg zr;
    always @(posedge clk) zr <= o3;
    assign z = zr;
endmodule
