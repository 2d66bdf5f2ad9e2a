FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = sram_ctrl
export DESIGN_NICKNAME = sram_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sram_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/sram_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# Slow and fast are both loaded, so that every repair sees both ends.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# The flow's own session loads both corners but holds one sae edge. It takes the slow one, because the
# path it bounds (clk_word to done's reset) is made of kept cells and clock buffers that repair cannot
# change. The fast edge is timed at sign-off, one corner a session.
export SAE_CORNER = slow

# FLOORPLAN
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/floorplan_pre.tcl
export KEEP_SOURCES = $(VERILOG_FILES)
export FLOW_DIR

# The platform's tracks miss the cell grid (0.48 um sites, 0.42 um row pitch steps).
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves too. The tree is built without
# non-default rules, because repair_timing after it stopped with ODB-0445. No delay buffers balance the
# delay gates' inputs against the registers, because they would only push the strobes later.
# clk is the only root. The delay gates are sinks of its tree and take a leaf, as the registers do, so
# the strobes start with the registers' insertion delay. A tree on clk_word or on the strobe gates would
# add it a second time.
# The tree is built from sg13g2_buf_2 and sg13g2_buf_4 only. Left to choose, the flow took a buf_4 root and
# buf_8 leaves once the kept we_en buffer came in; the strobes' slack was the same, but the whole-macro
# checkerboard then took about twice the time steps and one draw at tt stopped with a time step too small.
export CTS_ARGS = -clk_nets clk -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
    -sink_clustering_max_diameter 50 -distance_between_buffers 100 -apply_ndr none -no_insertion_delay \
    -root_buf sg13g2_buf_2 -buf_list {sg13g2_buf_2 sg13g2_buf_4}
export PRE_CTS_TCL = $(FLOW_DIR)/cts_pre.tcl
export POST_CTS_TCL = $(FLOW_DIR)/cts_post.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
