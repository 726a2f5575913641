# DAMAGED copy of a routed block's SDC (tests/test_flow.py): the run's own SDC
# (KITEDGE_SDC: the design's constraint.sdc, as the block's STA reads it), then its clock `clk` again, same period, with the high
# time the test sets (KITEDGE_CLK_HIGH, ns): just under / just over the time at which the
# worst Razor CLK pin sees exactly the Liberty's min_pulse_width_high. OpenSTA keeps the
# I/O delays that name the redefined clock.
source $::env(KITEDGE_SDC)
create_clock -name clk -period [get_property [get_clocks clk] period] \
    -waveform [list 0 $::env(KITEDGE_CLK_HIGH)] [get_ports clk]
