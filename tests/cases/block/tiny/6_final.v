// Deliberate test input (tests/test_cannot_run_block.py): a hand-written 'routed' netlist, not a flow result: input flop -> inverter -> kitedge_RZ2DFF -> kitedge_ERRSYNC, the clock through one buffer, so OpenSTA prints every section block.py's STA reads.
module tiny (clk, a, q, stage_err);
  input clk;
  input a;
  output q;
  output stage_err;
  wire clkb, n1, n2, e;
  kitedge_BUF_X2 clkbuf (.A(clk), .X(clkb));
  kitedge_DFF in_reg (.D(a), .CLK(clkb), .Q(n1));
  kitedge_INV_X1 inv (.A(n1), .Y(n2));
  kitedge_RZ2DFF \rz_reg[0]  (.D(n2), .CLK(clkb), .Q(q), .ERR(e));
  kitedge_ERRSYNC errsync (.ERR_IN(e), .CLK(clkb), .ERR_OUT(stage_err));
endmodule
