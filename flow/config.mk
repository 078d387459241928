# kiecol_ctrl on ihp-sg13g2 through the stock ORFS flow.
# flow/flow.sh sets WORK_HOME and writes the two Tcl hooks named below there.
KIECOL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = kiecol_ctrl
export DESIGN_NICKNAME = kiecol_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(abspath $(KIECOL_FLOW)/../rtl/kiecol_ctrl.sv)
export SDC_FILE        = $(KIECOL_FLOW)/kiecol_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners that sign-off times
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan: corners on the cells' grid (0.48 x 0.42 um) so that the tracks below meet the pins
export DIE_AREA  = 0 0 128.64 128.52
export CORE_AREA = 19.2 18.9 109.44 109.62
export PLACE_DENSITY = 0.6
export MAKE_TRACKS   = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells have Metal1 beyond the rails
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
