# POST_CTS hook: hold repair with the delay buffer. DLYBUF is dont_use for synthesis,
# placement, resizing and CTS; here it is released and every other buffer is held
# back, so repair_timing -hold inserts only DLYBUF; afterwards the dont_use is restored.
set hold_cell $::env(HOLD_BUF_CELL)
set others {}
foreach c [get_lib_cells *] {
  set n [get_name $c]
  if { $n != $hold_cell && [regexp {BUF|INV} $n] } { lappend others $n }
}
unset_dont_use $hold_cell
set_dont_use $others
estimate_parasitics -placement
# margin: placement-time parasitics under-estimate the routed ones (0.05 left a
# routed Razor D pin 0.10 ns short), so repair with 0.2 ns in hand
repair_timing -hold -hold_margin 0.2 -verbose
unset_dont_use $others
set_dont_use $::env(DONT_USE_CELLS)
detailed_placement
check_placement -verbose
report_worst_slack -min
