// Razor II path set for OpenSTA (tests/test_liberty.py::test_opensta_razor_paths):
// DFF -> RZ2DFF / RZ2DFFS (DC from a shared DCGEN), their ERR flags -> ERRSYNC.
module razor_top (clk, d, q1, q2, eo1, eo2);
  input clk, d;
  output q1, q2, eo1, eo2;
  wire dq, dc, e1, e2;
  kitedge_DFF lau (.D(d), .CLK(clk), .Q(dq));
  kitedge_DCGEN dcg (.CLK(clk), .DC(dc));
  kitedge_RZ2DFFS rzs (.D(dq), .CLK(clk), .DC(dc), .Q(q1), .ERR(e1));
  kitedge_RZ2DFF rz (.D(dq), .CLK(clk), .Q(q2), .ERR(e2));
  kitedge_ERRSYNC es1 (.ERR_IN(e1), .CLK(clk), .ERR_OUT(eo1));
  kitedge_ERRSYNC es2 (.ERR_IN(e2), .CLK(clk), .ERR_OUT(eo2));
endmodule
