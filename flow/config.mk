SEQUENCER_DIR := $(realpath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQUENCER_DIR)/../rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast

# FLOORPLAN
# The platform tracks miss the cell pin grid, so Metal1 to Metal5 follow the site pitches
# (0.48 um in x, 0.42 um in y), and global routing gets a layer adjustment of 0.3.
export CORE_UTILIZATION = 25
export MAKE_TRACKS      = $(SEQUENCER_DIR)/tracks.tcl
export FASTROUTE_TCL    = $(SEQUENCER_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty limits fanout to 8 on clock nets too, so leaf clusters stay at 8 sinks and the
# root is buffered every 100 um. The tree ahead of the clock gate toggles while the
# sequencer idles, so it is built from sg13g2_buf_1 and without the gate's insertion
# delay, which otherwise brings four more buffers to balance the synchroniser against
# the gated registers. The hold repair covers the skew that this leaves.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
                  -sink_clustering_size 8 -distance_between_buffers 100 -buf_list sg13g2_buf_1

# REPAIR
# The flow repairs hold with both corners in one session, which differs a little from
# timing each corner alone, so 50 ps of hold margin is kept.
export HOLD_SLACK_MARGIN = 0.05

# FILL
# The decap cells draw Metal1 across the row and the fill is placed after detailed routing,
# so only the bare fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
