# Health test on sky130hd

export DESIGN_NAME = health
export PLATFORM = sky130hd

# Locate the sources from this file, so that make can run from any folder
export HEALTH_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export HEALTH_ROOT := $(abspath $(HEALTH_FLOW_DIR)/..)

# Keep every output out of the source tree and $(FLOW_HOME)
export WORK_HOME ?= $(HEALTH_ROOT)/build/flow
export FLOW_VARIANT = base

# Read the SystemVerilog with slang
export VERILOG_FILES = $(HEALTH_ROOT)/rtl/health.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HEALTH_FLOW_DIR)/constraint.sdc

# Give ABC the period directly, because the SDC holds it in a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 500000

# SDC_FILE is unset by clock tree synthesis, so the repair step gets the path under its own name
export HEALTH_SDC = $(SDC_FILE)

# Corners
PDK_ROOT ?= /opt/pdk
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan, with the core on the site grid (0.46 by 2.72 um)
export DIE_AREA = 0 0 160 160
export CORE_AREA = 5.06 5.44 154.1 155.04
export PLACE_DENSITY = 0.6

# Timing repair after the tree, with ports timed against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HEALTH_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Stay within two cores of the shared machine
export NUM_CORES ?= 2
