# clk to wl_en rising on the routed design at one Liberty corner, without derate, for comparison with ngspice
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 1.0
set_timing_derate -late 1.0

report_checks -rise_to [get_ports wl_en] -path_delay max -format full_clock_expanded -digits 3
