* two-level netlist with hand-counted widths on wl3, pre_n and bl
.param wacc=0.15u
.subckt cell bl blb wl vdd vss
xa bl wl q vss sg13_lv_nmos w={wacc} l=0.26u ng=1
xb blb wl qb vss sg13_lv_nmos w=0.15u l=0.26u ng=1
xc q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
.ends cell
.subckt strip bl blb wl0 wl3 pre_n vdd vss
xcell0 bl blb wl0 vdd vss cell
xcell3 bl blb wl3 vdd vss cell
xpre0 bl pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpre1 blb pre_n vdd vdd sg13_lv_pmos
+ w=1u l=0.13u ng=1
xeq bl pre_n blb vdd sg13_lv_pmos w=500n l=0.13u ng=1 ; equalise
.ends strip
