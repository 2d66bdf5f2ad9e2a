source $::env(FLOW_DIR)/keep.tcl

# global_connect skips dont_touch instances, so the supplies are connected first
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

keep_cells
