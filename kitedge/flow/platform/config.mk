# Kitedge ORFS platform (PLATFORM=kitedge, PLATFORM_DIR=<repo>/kitedge/flow/platform).
# Kit files are used where they lie ($PDK_ROOT, $FLOW_HOME); run-time files come from
# build/flow/platform/ (made by `python -m kitedge.flow.prepare`).
KITEDGE_ROOT  ?= $(abspath $(PLATFORM_DIR)/../../..)
KITEDGE_BUILD ?= $(KITEDGE_ROOT)/build
KITEDGE_RUN   ?= $(KITEDGE_BUILD)/flow/platform
export PROCESS = 130

#-- Tech / libraries ------------------------------------------------------------
# layers, vias and rules from the kit's tech LEF; our SITE + cells in one LEF
# (ORFS reads SC_LEF as one file: site LEF + lib/kitedge.lef concatenated at run time)
PDK ?= sky130A
export TECH_LEF = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF   = $(KITEDGE_RUN)/kitedge_merged.lef
# Liberty: the characterized lib/ files (prepare.py checks that every LEF macro has a cell
# and writes liberty.mk)
include $(KITEDGE_RUN)/liberty.mk
export LIB_FILES = $(KITEDGE_LIB_TT) $(ADDITIONAL_LIBS)
export GDS_FILES = $(KITEDGE_BUILD)/gds/kitedge.gds $(ADDITIONAL_GDS)

# DLYBUF is for hold fixing only: dont_use everywhere, released in hold_fix.tcl (POST_CTS)
export DONT_USE_CELLS += kitedge_DLYBUF
# Razor cells only where platform/razor.tcl instantiates them: never picked by dfflibmap
# (RZ2DFF/RZ2DFFS/ERRSYNC are flip-flops in Liberty) nor by the resizer
export DONT_USE_CELLS += kitedge_RZ2DFF kitedge_RZ2DFFS kitedge_DCGEN kitedge_ERRSYNC
export FILL_CELLS ?= kitedge_FILL4 kitedge_FILL2 kitedge_FILL1

#-- Yosys -----------------------------------------------------------------------
export TIEHI_CELL_AND_PORT = kitedge_TIEHI HI
export TIELO_CELL_AND_PORT = kitedge_TIELO LO
export MIN_BUF_CELL_AND_PORTS = kitedge_BUF_X2 A X
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export ABC_DRIVER_CELL = kitedge_BUF_X2
export ABC_LOAD_IN_FF = 5

#-- Floorplan -------------------------------------------------------------------
export PLACE_SITE = kitedge_12t_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = kitedge_TAP
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

#-- Place / CTS -----------------------------------------------------------------
export PLACE_DENSITY ?= 0.60
export CTS_BUF_LIST ?= kitedge_BUF_X2
export POST_CTS_TCL ?= $(PLATFORM_DIR)/hold_fix.tcl
# ORFS's own post-CTS repair_timing would fix the Razor window hold (~1.3 ns) with BUF_X2
# chains before hold_fix.tcl runs; hold is repaired by hold_fix.tcl alone (DLYBUF only),
# setup by the post-global-route repair_timing
export SKIP_CTS_REPAIR_TIMING ?= 1
export HOLD_BUF_CELL = kitedge_DLYBUF

#-- Route -----------------------------------------------------------------------
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

#-- Views -----------------------------------------------------------------------
# the ORFS sky130hd KLayout tech holds the sky130 LEF/DEF -> GDS layer map; used where it lies
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt
export KLAYOUT_LAYER_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
