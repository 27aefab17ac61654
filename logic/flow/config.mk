# wake_seq flow configuration

WAKE_SEQ_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WAKE_SEQ_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_seq
export PLATFORM    = sky130hd

# RTL with the kit clock gate
export VERILOG_FILES      = $(abspath $(WAKE_SEQ_FLOW)/../wake_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D WAKE_SEQ_KIT_ICG
export SDC_FILE           = $(WAKE_SEQ_FLOW)/wake_seq.sdc

# The flow reads the period from the SDC as picoseconds, but the SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 31250
export ABC_AREA = 1

# Floorplan
# The die is larger than the cells need so that the met4 and met5 straps
# (27 um pitch) reach the core.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# Corners bracket 1.62 to 1.98 V and -20 to 85 C as closely as the kit
# allows, since its fast libraries stop at 1.95 V. Slow is ss_n40C_1v60 because
# at 1.60 V the cells are slower cold than hot, and it left less setup slack on
# the routed design than ss_100C_1v60. Fast is ff_n40C_1v95, which left less
# hold slack than ff_100C_1v95.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WAKE_SEQ_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(WAKE_SEQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Repair after the tree against the SDC read again. SDC_FILE is unset in the
# CTS stage, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export WAKE_SEQ_SDC           = $(SDC_FILE)
export POST_CTS_TCL           = $(WAKE_SEQ_FLOW)/post_cts.tcl

# Tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(WAKE_SEQ_FLOW)/tie_padding.tcl
export PRE_CTS_TCL          = $(WAKE_SEQ_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WAKE_SEQ_FLOW)/tie_padding.tcl

export OR_SEED   = 42
export NUM_CORES ?= 2
