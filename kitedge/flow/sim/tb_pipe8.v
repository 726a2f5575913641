// RTL pipe8 against the routed netlist (pipe8_gl, cell models from verilog/kitedge.v):
// random vectors from VECFILE ({cin, op[1:0], b[7:0], a[7:0]}), clock PERIOD ns with a HIGH ns
// high phase (the SDC's), inputs change at the falling edge, outputs compared every cycle
// once the two-stage pipeline is filled.
// RAZOR: the routed netlist has the stage error output stage_err; it must stay 0 on every
// compared cycle (no false error).
// LATE=<instance path of a Razor flop>: one late-data event. In cycle LATE_CYCLE the flop's
// D is forced, 0.7 ns after CLK rises (inside the error window: the detection clock is
// high again ~0.4 ns after the rise, the window closes at CLK fall), to the inverse of what it
// captured, and released at the next falling edge. Expected: ERR rises at once, Q takes the
// late value (the latch is transparent), stage_err is 1 after the next rising edge (ERRSYNC)
// and 0 in every other compared cycle.
`timescale 1ns/1ps
`ifndef PERIOD
`define PERIOD 5.0
`endif
`ifndef HIGH
`define HIGH 1.25
`endif
`ifndef LATE_CYCLE
`define LATE_CYCLE 40
`endif
module tb;
    reg clk = 0;
    reg [7:0] a = 0, b = 0;
    reg [1:0] op = 0;
    reg cin = 0;
    wire [7:0] y_rtl, y_gl;
    wire co_rtl, co_gl;
    wire stage_err;
    reg [18:0] vec [0:`NVEC-1];
    integer i, compared = 0, bad = 0, serr = 0, serr_other = 0;

    pipe8    rtl (.clk(clk), .a(a), .b(b), .op(op), .cin(cin), .y(y_rtl), .co(co_rtl));
`ifdef RAZOR
    pipe8_gl gl  (.clk(clk), .a(a), .b(b), .op(op), .cin(cin), .y(y_gl), .co(co_gl), .stage_err(stage_err));
`else
    pipe8_gl gl  (.clk(clk), .a(a), .b(b), .op(op), .cin(cin), .y(y_gl), .co(co_gl));
    assign stage_err = 1'b0;
`endif

    always begin
        #(`PERIOD - `HIGH) clk = 1;
        #(`HIGH) clk = 0;
    end

`ifdef LATE
    reg late_err = 1'bx, late_q = 1'bx, se_before = 1'bx, se_after = 1'bx;
    reg forced;
    initial begin
        repeat (`LATE_CYCLE) @(posedge clk);
        se_before = stage_err;
        #0.7;
        forced = ~`LATE.Q;
        force `LATE.D = forced;
        #0.2;
        late_err = `LATE.ERR;
        late_q = (`LATE.Q === forced);
        @(negedge clk);
        release `LATE.D;
        @(posedge clk);
        #0.1;
        se_after = stage_err;
    end
`endif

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
                if (stage_err !== 1'b0) begin
                    serr = serr + 1;
`ifdef LATE
                    // the flagged cycle: stage_err after the rising edge that follows the event
                    if (i != `LATE_CYCLE) serr_other = serr_other + 1;
`endif
                    if (serr < 10) $display("STAGE_ERR cycle %0d = %b", i, stage_err);
                end
            end
            {cin, op, b, a} = vec[i];
        end
        $display("RESULT cycles=%0d compared=%0d mismatches=%0d stage_err=%0d", `NVEC, compared, bad, serr);
`ifdef LATE
        $display("LATE cycle=%0d err=%b q_late=%b stage_err_before=%b stage_err_after=%b stage_err_other=%0d mismatches=%0d",
                 `LATE_CYCLE, late_err, late_q, se_before, se_after, serr_other, bad);
`endif
        $finish;
    end
endmodule
