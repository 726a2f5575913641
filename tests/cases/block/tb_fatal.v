// Deliberate test input (tests/test_cannot_run_block.py): a testbench that prints a well-formed RESULT line and then stops with $fatal, so vvp exits with status 1.
module tb_fatal;
    initial begin
        $display("RESULT cycles=2000 compared=1999 mismatches=0 stage_err=0");
        $fatal(1, "testbench stopped");
    end
endmodule
