FLOW_FILES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_FILES)/..)
LIBRARY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ermine_seq
export DESIGN_NICKNAME = ermine_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ermine_seq.sv
export SDC_FILE = $(FLOW_FILES)/constraint.sdc
export SEQUENCER_SDC = $(FLOW_FILES)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 250000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# About 2,300 um2 of cells after synthesis; the die leaves room for 44 pins and the rails.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.64 84.32
export PLACE_DENSITY = 0.55

# REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FILES)/post_cts.tcl

# STANDARD CELL LAYOUT
# Stream out with the kit's cell views: the platform's copy of clkdlybuf4s15_1 breaks licon.8a twice in Magic's full deck.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(FLOW_FILES)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_FILES)/padding.tcl
export PRE_CTS_TCL = $(FLOW_FILES)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_FILES)/padding.tcl
