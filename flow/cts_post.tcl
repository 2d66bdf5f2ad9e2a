# Timing repair after the tree, once the kept cells are protected again (SKIP_CTS_REPAIR_TIMING)
source $::env(FLOW_DIR)/keep.tcl
keep_cells

# The repair may not rebuffer the tree: the delay gates and the registers must keep one insertion delay.
foreach buffer [get_cells clkbuf_*] {
  set_dont_touch $buffer
}
set_dont_touch [get_nets {clk clknet_*}]

repair_timing_helper
detailed_placement
check_placement -verbose
