# Clean case (tests/test_time_limits.py): a Magic script bounded by its work.
drc style drc(full)
drc check
puts "done after all cells"
quit -noprompt
