# OpenSTA on the Razor II path set (LIB, NETLIST from the environment); clock as in
# reports/razor_mc.md: 2.5 ns, high 1.25 ns.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design razor_top
create_clock -name clk -period 2.5 -waveform {0 1.25} [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports {q1 q2 eo1 eo2}]
# DC's arrival from the rising clock edge, through DC->ERR into the synchroniser
report_checks -path_delay max -through [get_pins dcg/DC] -to [get_pins es1/ERR_IN] -format full -digits 3
report_checks -path_delay max -to [get_pins es2/ERR_IN] -format full -digits 3
# the window hold of the Razor flops (short path DFF -> RZ2DFF)
report_checks -path_delay min -to [get_pins rz/D] -format full -digits 3
report_checks -path_delay min -to [get_pins rzs/D] -format full -digits 3
report_checks -path_delay max -to [get_pins rz/D] -format full -digits 3
puts "KITEDGE_RAZOR_STA_OK"
exit
