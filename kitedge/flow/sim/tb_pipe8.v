// RTL pipe8 against the routed netlist (pipe8_gl, cell models from verilog/kitedge.v):
// random vectors from VECFILE ({cin, op[1:0], b[7:0], a[7:0]}), inputs change at the
// falling edge, outputs compared every cycle once the two-stage pipeline is filled.
`timescale 1ns/1ps
module tb;
    reg clk = 0;
    reg [7:0] a = 0, b = 0;
    reg [1:0] op = 0;
    reg cin = 0;
    wire [7:0] y_rtl, y_gl;
    wire co_rtl, co_gl;
    reg [18:0] vec [0:`NVEC-1];
    integer i, compared = 0, bad = 0;

    pipe8    rtl (.clk(clk), .a(a), .b(b), .op(op), .cin(cin), .y(y_rtl), .co(co_rtl));
    pipe8_gl gl  (.clk(clk), .a(a), .b(b), .op(op), .cin(cin), .y(y_gl), .co(co_gl));

    always #5 clk = ~clk;
    initial begin
        $readmemh(`VECFILE, vec);
        for (i = 0; i < `NVEC; i = i + 1) begin
            @(negedge clk);
            if (i >= 3) begin
                compared = compared + 1;
                if (y_rtl !== y_gl || co_rtl !== co_gl) begin
                    bad = bad + 1;
                    if (bad < 10) $display("MISMATCH cycle %0d rtl %h/%b gl %h/%b", i, y_rtl, co_rtl, y_gl, co_gl);
                end
            end
            {cin, op, b, a} = vec[i];
        end
        $display("RESULT cycles=%0d compared=%0d mismatches=%0d", `NVEC, compared, bad);
        $finish;
    end
endmodule
