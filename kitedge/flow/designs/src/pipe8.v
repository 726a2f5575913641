// pipe8: an 8-bit pipeline stage.
//   input register (DFF) -> 8-bit ALU slice -> output register (DFF)
//   op: 00 a + b + cin, 01 a - b (a + ~b + 1), 10 a & b, 11 a ^ b; co = carry out (0 for logic ops)
// Razor: the output register is the only register whose flops carry (* razor *); on the
// Kitedge platform the Yosys step kitedge/flow/platform/razor.tcl turns them into
// RZ2DFF (or RZ2DFFS + DCGEN) and adds the output stage_err (OR of the ERR flags through
// ERRSYNC). Elsewhere (sky130hd) they stay plain flops.
// No reset: a stage is flushed by two clock cycles.
module pipe8 (
    input            clk,
    input      [7:0] a,
    input      [7:0] b,
    input      [1:0] op,
    input            cin,
    output     [7:0] y,
    output           co
);
    // input register
    reg [7:0] a_q, b_q;
    reg [1:0] op_q;
    reg       cin_q;
    always @(posedge clk) begin
        a_q   <= a;
        b_q   <= b;
        op_q  <= op;
        cin_q <= cin;
    end

    // ALU slice
    wire [7:0] bx  = op_q[0] ? ~b_q : b_q;
    wire       c0  = op_q[0] ? 1'b1 : cin_q;
    wire [8:0] sum = {1'b0, a_q} + {1'b0, bx} + {8'b0, c0};
    reg  [8:0] r;
    always @* begin
        case (op_q)
            2'b00, 2'b01: r = sum;
            2'b10:        r = {1'b0, a_q & b_q};
            default:      r = {1'b0, a_q ^ b_q};
        endcase
    end

    // output register: Razor candidates
    (* razor *) reg [7:0] y_q;
    (* razor *) reg       co_q;
    always @(posedge clk) begin
        y_q  <= r[7:0];
        co_q <= r[8];
    end
    assign y  = y_q;
    assign co = co_q;
endmodule
