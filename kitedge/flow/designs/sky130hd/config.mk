# pipe8 on the kit's sky130hd platform (side-by-side reference)
export KITEDGE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../../../..)
export DESIGN_NAME   = pipe8
export DESIGN_NICKNAME = pipe8
export PLATFORM      = sky130hd
export VERILOG_FILES = $(KITEDGE_ROOT)/kitedge/flow/designs/src/pipe8.v
export SDC_FILE      = $(KITEDGE_ROOT)/kitedge/flow/designs/src/constraint.sdc
export CORE_UTILIZATION = 40
# 2 um core margin: with the default, a met1-met4 PDN via stack at the core edge came
# within 0.18 um of an IO pin on met3 (Magic met3.2; the router did not flag it)
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100
