# OpenSTA: read one Liberty file given in the environment (LIB); any error fails the run.
read_liberty $::env(LIB)
puts "KITEDGE_LIB_READ_OK"
exit
