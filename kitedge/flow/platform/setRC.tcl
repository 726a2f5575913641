# Layer and via RC as the kit's sky130hd platform (same metal stack): used where it lies.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
