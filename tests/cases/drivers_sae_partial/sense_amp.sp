* sae on 2 um of NMOS tail and 1 um of PMOS isolation
.subckt sense_amp dl dl_n sae sa_out sa_out_n vdd vss
xiso dl sae sp vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xtail tail sae vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
xn sp sn tail vss sg13_lv_nmos w=4.0u l=0.13u ng=1
.ends sense_amp
