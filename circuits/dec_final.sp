.subckt dec_final pl_n ph_n wl_in vdd vss
xnl wl_in pl_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fall only deselects; keeps the line load at 4.9 fF an input
xnh wl_in ph_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xnl
xpl mid pl_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ wl_driver input, 4 fF (delay table ss_cold nor2 0.50 at 5 fF: 74 ps rise)
xph wl_in ph_n mid vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xpl
.ends dec_final
