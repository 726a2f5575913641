# Kitedge platform designs of `make block`: KITEDGE_DESIGN = pipe8 (default) or libcover
export KITEDGE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../../../..)
KITEDGE_DESIGN ?= pipe8
export DESIGN_NAME   = $(KITEDGE_DESIGN)
export DESIGN_NICKNAME = $(KITEDGE_DESIGN)
export PLATFORM      = kitedge
export PLATFORM_DIR  = $(KITEDGE_ROOT)/kitedge/flow/platform
export VERILOG_FILES = $(KITEDGE_ROOT)/kitedge/flow/designs/src/$(KITEDGE_DESIGN).v
export SDC_FILE      = $(KITEDGE_ROOT)/kitedge/flow/designs/src/constraint.sdc
export CORE_UTILIZATION = 40
# 2 um core margin: with the default, a met1-met4 PDN via stack at the core edge came
# within 0.18 um of an IO pin on met3 (Magic met3.2; the router did not flag it)
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100
export REMOVE_CELLS_FOR_EQY = kitedge_TAP*
# Razor II insertion for registers marked (* razor *) (platform/razor.tcl, run by Yosys):
# KITEDGE_RAZOR = rz2dff | rz2dffs | none; the stage error leaves on port stage_err
export KITEDGE_RAZOR ?= rz2dff
export SYNTH_CANONICALIZE_TCL = $(PLATFORM_DIR)/razor.tcl
# libcover: its explicit cell instances (keep_*) are dont_touch (no buffer removal / resizing)
ifeq ($(KITEDGE_DESIGN),libcover)
export PRE_FLOORPLAN_TCL = $(KITEDGE_ROOT)/kitedge/flow/designs/src/libcover_keep.tcl
export PRE_PDN_TCL = $(KITEDGE_ROOT)/kitedge/flow/designs/src/libcover_release.tcl
export POST_PDN_TCL = $(KITEDGE_ROOT)/kitedge/flow/designs/src/libcover_keep.tcl
# a few dozen cells: a core wide enough for the met5 PDN straps
export CORE_UTILIZATION = 8
endif
# KITEDGE_FLOPS=dff (the design as specified) or latchpair (bring-up: registers as
# LATCHP master-slave pairs, platform/cells_dff_latchpair.v)
KITEDGE_FLOPS ?= dff
ifeq ($(KITEDGE_FLOPS),latchpair)
export DFF_MAP_FILE = $(PLATFORM_DIR)/cells_dff_latchpair.v
endif
