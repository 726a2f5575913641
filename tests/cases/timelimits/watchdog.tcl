# Damaged case (tests/test_time_limits.py): a Tcl watchdog that ends Magic after 10 min.
after 600000 {puts "too slow"; exit 1}
drc check
