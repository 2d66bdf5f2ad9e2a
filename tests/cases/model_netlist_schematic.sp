* sram_core
.subckt sram_core wl15 pre_n dl dl_n vdd vdda vss
xcol0 bl0 blb0 wl15 pre_n vdd vdda vss column
.ends sram_core
* A cell outside the core may carry the flat name without making the core extracted.
.subckt other a b
X1 xcol0_xcell0_q a b b sg13_lv_nmos w=1u l=0.13u
.ends other
