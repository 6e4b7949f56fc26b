# horiref_trim_reg: the trim register through the stock OpenROAD flow (ORFS, $FLOW_HOME), on the
# kit's standard cells (sg13g2_stdcell) at VDDD, 1.08-1.32 V. benches/logic_flow.py runs it with
# WORK_HOME in its own folder and DESIGN_CONFIG pointing here; nothing is written into $FLOW_HOME.
# Hooks and settings follow `signoff help closing` (ihp-sg13g2 and "every kit").

HR_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HR_ROOT     := $(abspath $(HR_FLOW_DIR)/../..)
ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set: the corner Liberty files are read from $$PDK_ROOT)
endif
HR_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = horiref_trim_reg
export DESIGN_NICKNAME = horiref_trim_reg
export PLATFORM        = ihp-sg13g2

# Yosys with its built-in slang front end reads the SystemVerilog.
export VERILOG_FILES      = $(HR_ROOT)/rtl/horiref_trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HR_FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time of the POST_CTS hook: the hook reads the SDC under this name.
export HR_SDC_FILE        = $(HR_FLOW_DIR)/constraint.sdc

# VDDD's range: slow 1.08 V 125 C and fast 1.32 V -40 C; both are repaired. Synthesis maps on the
# slow view.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HR_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(HR_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# A tiny core: 11 cells from synthesis, 35 with the port buffers, the clock tree and the hold
# buffers (run of benches/logic_flow.py). CORE_MARGIN (17.5 um, the platform's) holds the TopMetal
# ring; the platform's grid has no room for its straps in this core, so pdn.tcl is our own.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100
export PDN_TCL          = $(HR_FLOW_DIR)/pdn.tcl

# The platform's tracks miss the cells' grid (0.48 um site width, 3.78 um = 9 x 0.42 um rows).
export MAKE_TRACKS   = $(HR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(HR_FLOW_DIR)/fastroute.tcl
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

# Clock tree: the Liberty's fanout limit of 8 binds the tree's leaves; the root needs a buffer
# distance (50 to 200 um served, per `signoff help closing`). Timing is repaired after the tree in
# the POST_CTS hook, with the port budgets counted from the tree's mean arrival (constraint.sdc).
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HR_FLOW_DIR)/post_cts.tcl
# Hold is repaired to 0.1 ns, so that the slack stays above zero in the timing after routing,
# whose extraction and RC corners differ from the flow's estimates.
export HOLD_SLACK_MARGIN      = 0.1

# Fill without decaps, placed before detailed routing so that the router sees them.
export FILL_CELLS             = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL   = $(HR_FLOW_DIR)/pre_route_fill.tcl
