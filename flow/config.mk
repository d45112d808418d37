# seccds sequencer on sky130hd

SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = seccds_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/seccds_seq.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/seccds_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# Give ABC the period in ps, since the SDC's are in ns.
export ABC_CLOCK_PERIOD_IN_PS = 50000000

# Repair at both corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# Port budgets follow the built tree, so timing is repaired in POST_CTS_TCL
# once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Pad tie cells before each legalisation
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(SEQUENCER_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQUENCER_ROOT)/flow/padding.tcl

# Leave half of the shared machine to other jobs, unless the caller sets NUM_CORES
export NUM_CORES ?= 4
