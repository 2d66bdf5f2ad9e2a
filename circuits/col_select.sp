.subckt col_select wl_en stop_n a0 cs0 cs0_n cs1 cs1_n vdd vss

* ADDRESS COMPLEMENT
xna a0_n a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one NAND3 input, settles before wl_en
xpa a0_n a0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ equal edges (delay table inv wp 2.00 of wn)

* COLUMN 0
xns0a sel0_n wl_en sel0m vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ two inverters, about 20 fF (delay table ss_cold nand2 0.50 at 10 fF: 148 ps), three in series at 0.75 um as two at 0.5 um; wl_en next to the output
xns0b sel0m a0_n sel0s vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ as xns0a
xns0c sel0s stop_n vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ as xns0a; stop_n is high through the decode, so it sits next to vss
xps0a sel0_n wl_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ equal edges (delay table nand2 wp 1.00 of wn)
xps0b sel0_n a0_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xps0a
xps0c sel0_n stop_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ closes the mux at sense: twice xps0a, so cs0 falls with the wordline
xnc0 cs0 sel0_n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ 16 mux NMOS gates of 1.0 um and 40 um, 44 fF (delay table ss_cold inv 2.00 at 50 fF: 90 ps, so 2.5 um for the wider gates)
xpc0 cs0 sel0_n vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 $ as xnc0, equal edges
xnx0 sel0 sel0_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ drives xnb0 and xpb0, 15 fF (delay table ss_cold inv 1.00 at 20 fF: 80 ps, 0.8 um for 15 fF)
xpx0 sel0 sel0_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ as xnx0
xnb0 cs0_n sel0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ 16 mux PMOS gates of 1.0 um and 40 um, 38 fF, as xnc0
xpb0 cs0_n sel0 vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 $ as xnb0
xcw0 cs0 vss cparasitic c=10.17f $ 15 undrawn columns of 3.39 um
xcw0n cs0_n vss cparasitic c=10.17f $ 15 undrawn columns of 3.39 um

* COLUMN 1
xns1a sel1_n wl_en sel1m vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ as xns0a
xns1b sel1m a0 sel1s vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ as xns0a
xns1c sel1s stop_n vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ as xns0c
xps1a sel1_n wl_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xps0a
xps1b sel1_n a0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xps0a
xps1c sel1_n stop_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xps0c
xnc1 cs1 sel1_n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ as xnc0
xpc1 cs1 sel1_n vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 $ as xpc0
xnx1 sel1 sel1_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as xnx0
xpx1 sel1 sel1_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ as xpx0
xnb1 cs1_n sel1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ as xnb0
xpb1 cs1_n sel1 vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 $ as xpb0
xcw1 cs1 vss cparasitic c=10.17f $ 15 undrawn columns of 3.39 um
xcw1n cs1_n vss cparasitic c=10.17f $ 15 undrawn columns of 3.39 um

.ends col_select
