* sram_core, extracted by Magic
.subckt sram_core wl15 pre_n dl dl_n vdd vdda vss
X1 vdda xcol0_xcell0_q xcol0_xcell0_qb vdda sg13_lv_pmos w=0.15u l=0.13u
X2 xcol0_xcell0_qb wl15 dl vss sg13_lv_nmos w=0.15u l=0.18u
C0 dl vss 1.2e-15
.ends sram_core
.subckt column bl blb wl0 vdd vss
xcell0 bl blb wl0 vdd vss bitcell
.ends column
