* a device on sae without a width
.subckt dout_latch sae sa_out sa_out_n rst_n dout vdd vss
xs_p set_n sae vdd vdd sg13_lv_pmos l=0.13u ng=1
xs_n s1 sae vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends dout_latch
