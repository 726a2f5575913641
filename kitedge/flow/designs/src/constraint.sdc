# 5.0 ns clock with a 1.25 ns high phase: the Razor II flops (kitedge_RZ2DFF/RZ2DFFS) are
# characterized at CLK high 1.25 ns (their window hold = the high time + the latch hold,
# reports/razor_mc.md); the same SDC on every design and platform of `make block`.
set clk_period 5.0
set clk_high 1.25
set clk_io_pct 0.2
create_clock -name clk -period $clk_period -waveform [list 0 $clk_high] [get_ports clk]
set_input_delay  [expr $clk_period * $clk_io_pct] -clock clk [all_inputs -no_clocks]
set_output_delay [expr $clk_period * $clk_io_pct] -clock clk [all_outputs]
