# -----------------------------------------------------------------------------
# config.mk  ORFS design configuration of the wake sequencer
# -----------------------------------------------------------------------------

# The flow's work folder holds this file beside the SDC, the Tcl hooks and
# the RTL, copied there by run_flow.sh.
DESIGN_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# design
export DESIGN_NAME = nilda_seq
export PLATFORM    = ihp-sg13g2
export VERILOG_FILES = $(DESIGN_FOLDER)/nilda_seq_clock_gate.sv \
                       $(DESIGN_FOLDER)/nilda_seq.sv
export SDC_FILE = $(DESIGN_FOLDER)/nilda_seq.sdc

# synthesis
# slang reads the SystemVerilog whole. The clock gate stays the RTL's latch
# and AND gate: the latch maps to sg13g2_dllrq_1, and OpenSTA times it and
# infers the gating check on the AND gate.
export SYNTH_HDL_FRONTEND = slang

# corners
# Repair works on both corners at once; the hold margin covers the spread
# between the flow's parasitics and the final extraction.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
# The supply ring needs a core of 100 um or more and 20 um beside it.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS   = $(DESIGN_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_FOLDER)/fastroute.tcl

# placement
export PLACE_DENSITY = 0.6

# clock tree
# The Liberty's fanout limit of 8 holds for clock nets too. Only the gated
# clock gets a tree. The free-running clock reaches just the synchroniser,
# the gate's latch and its AND gate, and a tree there would toggle in idle.
# The gated net keeps its RTL name through synthesis.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) \
    -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -clk_nets clock_gate.gated_clock

# fill
# Fillers alone: fill goes in after detailed routing, which never sees it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# run
export OR_SEED = 42
