RB_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RB_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = rb_cal
export DESIGN_NICKNAME = rb_cal
export PLATFORM = ihp-sg13g2

# synthesis
export VERILOG_FILES = $(RB_FLOW)/../rtl/rb_cal.sv
export SDC_FILE = $(RB_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners: slow 1.08 V 125 C, fast 1.32 V -40 C (no -40 or 85 C slow view exists)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(RB_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(RB_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(RB_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(RB_FLOW)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RB_FLOW)/post_cts.tcl
export RB_CAL_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(RB_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
