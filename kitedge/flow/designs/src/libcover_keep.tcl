# libcover (PRE_FLOORPLAN_TCL and POST_PDN_TCL): the explicitly instantiated library cells
# stay as they are (no buffer removal, no resizing). PRE_PDN_TCL (libcover_release.tcl)
# lifts it for the PDN step only: global_connect skips dont_touch instances, which would
# leave their VPWR/VGND unconnected in the netlist (LVS: pins nc_keep_*_VPWR).
set keep [get_cells keep_*]
puts "libcover: dont_touch on [llength $keep] explicit instances"
set_dont_touch $keep
