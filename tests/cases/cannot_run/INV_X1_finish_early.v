// deliberate test input: INV_X1's Verilog model that ends the simulation at 2.5 ns, after the first of the stimulus's three check times (tests/test_cannot_run_sim.py)
`timescale 1ns/1ps
module kitedge_INV_X1 (
    input A, output Y
);
    assign Y = ~A;
    initial #2.5 $finish;
endmodule
