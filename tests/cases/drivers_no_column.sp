.subckt bitcell bl blb wl vdd vss
xpg_q bl wl q vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpg_qb blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends bitcell
