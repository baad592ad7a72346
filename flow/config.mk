# sar_seq through the kit's stock OpenROAD flow (ihp-sg13g2); run by flow/run.sh
export DESIGN_NAME = sar_seq
export DESIGN_NICKNAME = sar_seq
export PLATFORM = ihp-sg13g2

sar_seq_flow := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
sar_seq_root := $(abspath $(sar_seq_flow)/..)

export VERILOG_FILES = $(sar_seq_root)/rtl/sar_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(sar_seq_flow)constraint.sdc

# both Liberty corners, so that the flow repairs setup at the slow one and hold at the fast one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# about 730 cells, half of their area in 94 registers
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7

# The Liberty's fanout limit of 8 binds the clock tree too. With 100 um between buffers
# the root drove 16 branches, so the tree gets one more level.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# tracks on the cells' own grid, and a lighter layer adjustment
export MAKE_TRACKS = $(sar_seq_flow)make_tracks.tcl
export FASTROUTE_TCL = $(sar_seq_flow)fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(sar_seq_flow)corners.tcl
