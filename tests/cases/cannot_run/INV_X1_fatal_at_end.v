// deliberate test input: INV_X1's Verilog model that answers at every check time, then stops with $fatal when the bench calls $finish (vvp exits 1) (tests/test_cannot_run_sim.py)
`timescale 1ns/1ps
module kitedge_INV_X1 (
    input A, output Y
);
    assign Y = ~A;
    final $fatal(1, "deliberate model failure after the last check");
endmodule
