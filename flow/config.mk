# Sequencer through the stock flow
SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners that the timing script judges
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan, 80 um square core
export DIE_AREA  = 0 0 115 115
export CORE_AREA = 17.5 17.5 97.5 97.5

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, which the platform's own tracks miss
export MAKE_TRACKS   = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# Repair timing after the tree with the port budgets sourced again, since they count from the
# clock's mean arrival at the registers. SDC_FILE is unset by then, so the path has a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC          = $(SEQUENCER_FLOW)/constraint.sdc
