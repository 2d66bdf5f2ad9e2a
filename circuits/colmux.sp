.subckt colmux bl0 blb0 bl1 blb1 cs0 cs0_n cs1 cs1_n pre_n dl dl_n vdd vss

* COLUMN 0
xn0 bl0 cs0 dl vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ write path: bitline below 10% of vdd 411 ps after we_en at ss_cold with the generated write driver, 463 ps at 0.5 um
xp0 bl0 cs0_n dl vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ carries the read near vdd, where the NMOS is almost off; split at sae unchanged within 1 mV from 0.5 um
xn0b blb0 cs0 dl_n vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ as xn0
xp0b blb0 cs0_n dl_n vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xp0

* COLUMN 1
xn1 bl1 cs1 dl vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ as xn0
xp1 bl1 cs1_n dl vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xp0
xn1b blb1 cs1 dl_n vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ as xn0
xp1b blb1 cs1_n dl_n vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xp0

* DATA-LINE PRECHARGE AND EQUALISE
xpre_dl dl pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ restores a written data line (about 8 fF) well inside the 1 ns precharge of the sense bench at ss_cold
xpre_dl_n dl_n pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as xpre_dl
xeq dl pre_n dl_n vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ holds the pair equal as it rises, so a read starts with no split

.ends colmux
