# ORFS design configuration for girt_test on ihp-sg13g2

export DESIGN_NAME = girt_test
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/girt_test.sv)
export SDC_FILE = $(DESIGN_DIR)/girt_test.sdc
export SYNTH_HDL_FRONTEND = slang

# threads
export NUM_CORES = 2

# timing corners
# The stock flow repairs the typical corner alone. We give it the slow and
# fast libraries so that setup and hold are repaired where they bind.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Setup repair aims 0.2 ns past zero. The path from dec has only half the
# period, and with a smaller margin it ended short of zero after routing.
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# clock tree
# Only the gated frame clock gets a tree. clk drives nothing but the clock
# inverters of the synchroniser and the gate, and buffers there would toggle at
# every strobe while test is low. Latency balancing is off for the same reason,
# because it pads the ungated side to the gated tree's latency. Liberty's
# fanout limit of 8 binds the tree too, so leaf clusters hold at most 8 sinks
# and the root is buffered every 100 um.
export CTS_ARGS = -clk_nets frame_clk -no_insertion_delay -sink_clustering_enable \
    -sink_clustering_size 8 -distance_between_buffers 100 -repair_clock_nets

# routing
# The platform's tracks miss the cells' pin grid. Our own tracks and a
# heavier layer adjustment route cleanly and faster.
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Pins stay off the left and right edges. There the ring's via stacks come
# down to every row's Metal1 rail, and a pin beside one took the detailed
# router a dozen extra iterations to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The fill is placed after detailed routing, and the decap cells carry Metal1
# inside the row, so only the plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# final report
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
