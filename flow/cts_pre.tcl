source $::env(FLOW_DIR)/keep.tcl
release_cells
