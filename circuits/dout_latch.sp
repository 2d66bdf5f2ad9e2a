.subckt dout_latch sae sa_out sa_out_n rst_n dout vdd vss

* GATED SET AND RESET
* sae gates both inputs, so the latch ignores the sense outputs while sae is low,
* when they follow the data lines in a write. rst_n forces both gates high.
xs_p1 set_n sa_out vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ NAND3 for 2 fF, PMOS half the stacked NMOS
xs_p2 set_n sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xs_p1
xs_p3 set_n rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xs_p1
xs_n1 set_n sa_out s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ three in series; sa_out, the last to arrive, next to the output
xs_n2 s1 sae s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ as xs_n1
xs_n3 s2 rst_n vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ as xs_n1
xr_p1 reset_n sa_out_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xs_p1, so both sense outputs see the same load
xr_p2 reset_n sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xs_p1
xr_p3 reset_n rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xs_p1
xr_n1 reset_n sa_out_n r1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ as xs_n1
xr_n2 r1 sae r2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ as xs_n1
xr_n3 r2 rst_n vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ as xs_n1

* SR LATCH
xq_p1 q set_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ NAND2 driving one gate pair, 2 fF
xq_p2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xq_p1
xq_n1 q set_n q1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as xq_p1
xq_n2 q1 qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as xq_p1
xqb_p1 qb reset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ NAND3 with rst_n, which holds qb high and so dout low
xqb_p2 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xqb_p1
xqb_p3 qb rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xqb_p1
xqb_n1 qb reset_n b1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ as xs_n1
xqb_n2 b1 q b2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ as xs_n1
xqb_n3 b2 rst_n vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ as xs_n1

* PIN DRIVER
xo_p dout qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ flip-flop D pin and 5 fF; sae to dout 0.31 ns at tt, 0.52 ns at ss_cold
xo_n dout qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as xo_p
.ends dout_latch
