SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/../..)

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# the flow unsets SDC_FILE before clock tree synthesis; post_cts.tcl reads it under this name
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/constraint.sdc

# repair at both corners
export CORNERS = slow fast

# the flow's write_sdc drops the SDC's derate: each step that times sets it again
export PRE_FLOORPLAN_TCL = $(SEQUENCER_FLOW)/derate.tcl
export PRE_GLOBAL_PLACE_TCL = $(SEQUENCER_FLOW)/derate.tcl
export PRE_RESIZE_TCL = $(SEQUENCER_FLOW)/derate.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_FLOW)/derate.tcl
export PRE_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/derate.tcl

# repair margins
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.08
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# tracks on the cells' grid, 0.48 across and 0.42 up
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# liberty's fanout limit of 8 binds the tree too: at 100 um the root drove all 16 leaf buffers,
# at 20 um every level of the tree is buffered
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# sg13g2_buf_2 alone: with the stock choice of sg13g2_buf_8 the tree took 1.0 mW at typical
# (Liberty, 320 MHz), with sg13g2_buf_2 0.4 mW, at the same slack
export CTS_BUF_LIST = sg13g2_buf_2

# port budgets follow the built tree: the tree's timing repair runs in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
