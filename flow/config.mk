# camshare controller on the stock ORFS flow, ihp-sg13g2
export DESIGN_NAME = camshare_ctrl
export DESIGN_NICKNAME = camshare_ctrl
export PLATFORM = ihp-sg13g2

export CAMSHARE_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(CAMSHARE_FLOW)../rtl/camshare_ctrl.sv
export SDC_FILE = $(CAMSHARE_FLOW)camshare_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC again after the tree, under a name that survives the stage variable clean-up
export CAMSHARE_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
export MAKE_TRACKS = $(CAMSHARE_FLOW)tracks.tcl

# clock tree
# The kit's Liberty caps fanout at 8, clock nets included, so leaves take 8 sinks at most. At
# 100 um between buffers the tree had no middle level and its root drove all 16 leaves; at 50 um
# it has three buffers a path, no fanout over 8, and the latest output came 0.04 ns earlier.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAMSHARE_FLOW)post_cts.tcl

# repair
export HOLD_SLACK_MARGIN = 0.05

# routing
export FASTROUTE_TCL = $(CAMSHARE_FLOW)fastroute.tcl
export OR_SEED = 1

# Fill without the kit's decap cells, placed ahead of detailed routing so that the router
# sees them (signoff help closing, ihp-sg13g2)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CAMSHARE_FLOW)fill.tcl
