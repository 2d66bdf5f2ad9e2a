.subckt column bl blb wl0 pre_n vdd vdda vss
xpre0 bl pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
