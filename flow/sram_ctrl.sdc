# CLOCKS
create_clock -name clk -period 10.0 [get_ports clk]

# sae comes back from the delay chain and clocks the done register, whose reset clk_word releases. The
# transistor read bench puts sae 0.68 ns after clk at ff_cold and 1.53 ns or later at the ss corners, so the
# edge is taken a little earlier than either. SAE_CORNER picks the end, fast unless it is set to slow.
if {[info exists ::env(SAE_CORNER)] && $::env(SAE_CORNER) == "slow"} {
  set sae_rise 1.4
} else {
  set sae_rise 0.6
}
create_clock -name sae -period 10.0 -waveform [list $sae_rise [expr {$sae_rise + 5.0}]] [get_ports sae]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {rst_n en we addr[*] din[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat $inputs [get_ports {clk sae}]]
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs

# The outputs drive the predecoder, col_select, the write drivers and the precharge driver (about 30 fF).
set_load 0.03 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
