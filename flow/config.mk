# cal_fsm in the stock ORFS flow

CAL_FSM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CAL_FSM_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(CAL_FSM_FLOW)/../rtl/cal_fsm.sv)
export SDC_FILE = $(CAL_FSM_FLOW)/cal_fsm.sdc

# Pass the SDC under its own name, since SDC_FILE is unset after synthesis
export CAL_FSM_SDC = $(SDC_FILE)

# Corners of the 1.08 to 1.32 V supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CAL_FSM_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CAL_FSM_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan with room for the power ring. The core sits on the site grid
# (0.48 by 3.78 um), so that snapping leaves it at 210 sites by 27 rows.
export DIE_AREA = 0 0 142 146
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CAL_FSM_FLOW)/make_tracks.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with port delays that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAL_FSM_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(CAL_FSM_FLOW)/fastroute.tcl
export OR_SEED = 7
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report slack at each corner as well as the worst of both
export POST_FINAL_REPORT_TCL = $(CAL_FSM_FLOW)/corner_slack.tcl
