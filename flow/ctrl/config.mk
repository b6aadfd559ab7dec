# OpenROAD-flow-scripts configuration of the controller (ihp-sg13g2)

CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_DIR)/../..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(CTRL_DIR)/ctrl.sdc

# kit Liberty, so that the flow repairs against the views we time with
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast

# The SDC defines its period in a variable, which the platform's own scan for ABC misses.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# floorplan
# The core is far larger than the cells need, because the platform's grid wants about 40 um for its
# TopMetal1 straps (PDN-0185 on a 35 um core).
export DIE_AREA = 0 0 108.0 109.62
export CORE_AREA = 17.76 18.9 90.24 90.72
export PLACE_DENSITY = 0.4
export MAKE_TRACKS = $(CTRL_DIR)/tracks.tcl
export FASTROUTE_TCL = $(CTRL_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the event trees too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# plain fillers, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
