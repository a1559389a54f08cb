export DESIGN_NAME = ll_ctrl
export DESIGN_NICKNAME = ll_ctrl
export PLATFORM = ihp-sg13g2

LL_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LL_RTL ?= $(abspath $(LL_FLOW)/../rtl)
LL_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# sources
# every file under rtl/ but the real-number model of the core, which synthesis cannot read
export VERILOG_FILES = $(filter-out %/ll_core_model.sv,$(sort $(wildcard $(LL_RTL)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
# area mapping: the controller's paths have slack to spare at 4 ns
export ABC_AREA = 1
export VERILOG_DEFINES = -D SYNTHESIS

export SDC_FILE = $(LL_FLOW)/ll_ctrl.sdc
export LL_SDC = $(LL_FLOW)/ll_ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LL_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LL_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LL_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
# synthesis maps against the slow corner, which sets the setup limit
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan and placement
# no input buffers: a buffer on clk would toggle at 250 MHz between conversions, and the placement's
# repair buffers the wide input nets after their first gate
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70
export MAKE_TRACKS = $(LL_FLOW)/tracks.tcl
# with no FASTROUTE_TCL the flow applies this adjustment to every routing layer
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# clock tree
# none (unclocked.tcl, before the placement's repair and again before the tree builder, which
# reads the placement's constraints); liberty limits every output to a fanout of 8
export PRE_RESIZE_TCL = $(LL_FLOW)/unclocked.tcl
export PRE_CTS_TCL = $(LL_FLOW)/unclocked.tcl

# repair
# the flow's repair after the tree is replaced by post_cts.tcl, which reads the constraints
# again with the tree built, so that the repair times propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LL_FLOW)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# no decap cells among the fillers: the flow places fillers after detailed routing, where
# no check sees them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
