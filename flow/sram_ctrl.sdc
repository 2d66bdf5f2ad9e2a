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

# Delay from wl_en to the column select opening, and from wl_en falling to the wordline and column select falling,
# in the write bench on the Yosys netlist: 0.36 and 0.39 ns at ss_cold, 0.16 ns both at ff_hot. SELECT_CORNER
# picks the end like SAE_CORNER. The flow's own session loads both Liberty corners and so takes the fast figure.
if {[info exists ::env(SELECT_CORNER)] && $::env(SELECT_CORNER) == "slow"} {
  set select_delay 0.4
} else {
  set select_delay 0.2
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

# The outputs drive the predecoder, col_select and the precharge driver (about 30 fF), and we_en the eight write
# drivers with their own wiring and the run across the slices (about 125 fF).
set_load 0.03 [all_outputs]
set_load 0.125 [get_ports we_en]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# STROBE ORDER
# The strobes are clock paths and the controller's outputs data paths, so each order the macro relies on is a
# data check against the delay gate that sets it. A check names kept cells, ports and register outputs only.
proc strobe_check {from_edge from to_edge pins margin} {
  foreach pin $pins {
    set_data_check $from_edge $from $to_edge $pin -setup $margin
  }
}
set registers [get_pins -of_objects [get_nets {en_q we_q}] -filter "direction == output"]
set address_registers [get_pins {a*_DFF*/Q}]
set row [get_ports {a[1] a[2] a[3] a[4]}]

# en_q and we_q meet clk_word in the strobe gates, and the address meets wl_en in the predecoder
strobe_check -rise_from [get_pins word_delay/X] -to $registers 0.0
strobe_check -rise_from [get_pins word_delay/X] -to $address_registers 0.0

# Address settled and precharge off, at the controller's outputs
strobe_check -rise_from [get_ports wl_en] -to $row 0.0
strobe_check -rise_from [get_ports wl_en] -rise_to [get_ports pre_n] 0.0

# Write data settled, with wl_en ahead of we_en by the column select's delay
strobe_check -rise_from [get_ports we_en] -to [get_ports {d[*]}] 0.0
strobe_check -rise_from [get_ports we_en] -rise_to [get_ports wl_en] $select_delay

# Precharge on, with wl_en falling ahead of clk_late by the same delay
strobe_check -fall_from [get_pins late_delay_3/X] -fall_to [get_ports wl_en] $select_delay

# FALSE PATHS
# Each cuts a path that the logic never takes.
# clk_late rises while clk is high, so it never raises pre_n.
set_false_path -rise_through [get_pins late_delay_3/X]

# en_q and we_q settle before clk_word rises (checked above), so clk_word and clk_write time both edges of wl_en
# and we_en. Left in, the register paths would stand as early references for the checks against them.
set_false_path -through [get_nets en_q] -through [get_ports wl_en]
set_false_path -through [get_nets {en_q we_q}] -through [get_ports we_en]

# done's D is tied high, so sae can only lower wl_en, and it does so before clk falls in the same cycle. OpenSTA
# pairs that fall with the previous falling edge, and takes the false rise as a reference for the checks above.
set_false_path -from [get_clocks sae] -rise_through [get_ports wl_en]
set_false_path -from [get_clocks sae] -through [get_ports wl_en] -fall_to [get_clocks clk]
set_false_path -from [get_clocks clk] -through [get_ports {a[*] d[*] pre_n wl_en}] -to [get_clocks sae]
