# libcover (PRE_PDN_TCL): see libcover_keep.tcl
unset_dont_touch [get_cells keep_*]
