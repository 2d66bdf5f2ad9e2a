.subckt bitcell bl blb wl vdd vss

* Q SIDE
xpd_q q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ beta ratio 3.7 over the access device for read margin at fs_hot (gm/ID table nmos tt L 0.13: 353 uA/um at 1.2 V)
xpu_q q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, so the access device overpowers it in a write at sf_cold (gm/ID table pmos tt L 0.13: 173 uA/um at 1.2 V)
xpg_q bl wl q vss sg13_lv_nmos w=0.15u l=0.18u ng=1 $ minimum width, L 0.18 for 29 uA read current at ss_cold; longer L leaks more (gm/ID table nmos tt vth: 0.40 V at L 0.13, 0.34 V at 0.18, 0.29 V at 0.25)

* QB SIDE
xpd_qb qb q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as xpd_q
xpu_qb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ as xpu_q
xpg_qb blb wl qb vss sg13_lv_nmos w=0.15u l=0.18u ng=1 $ as xpg_q

.ends bitcell
