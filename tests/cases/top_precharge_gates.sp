.subckt gates a b pre_n vdd vss
xp1 a pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ counted
xp2 b pre_n a vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
xn1 a b vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ gate on b, not counted
xp3 pre_n a vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 $ drain on pre_n, not counted
.ends gates
