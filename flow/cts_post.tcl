# Timing repair after the tree, once the kept cells are protected again (SKIP_CTS_REPAIR_TIMING)
source $::env(FLOW_DIR)/keep.tcl
keep_cells

repair_timing_helper
detailed_placement
check_placement -verbose
