.subckt sense_amp dl dl_n sae sa_out sa_out_n vdd vss

* ISOLATION
* On while sae is low, so sp and sn follow the data lines; off once sae rises, so
* the latch is freed from the data-line load and the mux kickback.
xiso dl sae sp vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ sp follows dl within a few ps of the 1 mV/ps split at ss_cold
xiso_n dl_n sae sn vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xiso

* LATCH
xn sp sn tail vss sg13_lv_nmos w=1.0u l=0.25u ng=1 $ Pelgrom 3.9 mV um: 7.8 mV a device, 11 mV for the pair against the 45 mV 3-sigma budget
xn_n sn sp tail vss sg13_lv_nmos w=1.0u l=0.25u ng=1 $ as xn
xp sp sn vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 $ Pelgrom 2.2 mV um: 5.7 mV a device, and it switches on only after the NMOS pair has set the sign
xp_n sn sp vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 $ as xp
xtail tail sae vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ sae to sa_out 0.10 ns at tt and 0.18 ns at ss_cold with the read split

* OUTPUT BUFFERS
xbo_p sa_out sn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak PMOS keeps the switching point below mid-rail, so the common-mode dip of both nodes after sae moves the outputs little
xbo_n sa_out sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xbo_p
xbn_p sa_out_n sp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as xbo_p
xbn_n sa_out_n sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xbo_p
.ends sense_amp
