.subckt delay_chain in out stop_n vdd vss

* DELAY
* Five inverting stages. The delay is set by the two small stages, long enough that sae
* follows the 110 mV split point in the whole macro at every corner. n3 drives the wordline stop as well as the
* driver, so the two devices on sae's rising path (xn2, xp3) are twice the others.
xp1 n1 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ first load on sense_track_n kept small, so the dummy NAND3 sees a line-like load
xn1 n1 in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xp1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 $ minimum-width delay stage, L 0.25 um for the read bench split at ss_cold
xn2 n2 n1 vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 $ pulls n2 down as sae rises; twice minimum, as xp3's gate is
xp3 n3 n2 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 $ raises n3 as sae rises into xp4, xn4, xp6 and xn6, 5.5 um of gate: twice xp2, so the stop's load leaves sae where it was
xn3 n3 n2 vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 $ as xp2

* DRIVER
xp4 n4 n3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ fan-out about 5 into the last stage
xn4 n4 n3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ as xp4
xp5 out n4 vdd vdd sg13_lv_pmos w=10.0u l=0.13u ng=4 $ 8 sense amplifiers, 8 dout latches, a flip-flop clock pin and 20 fF of wire; a slow sae edge slowed the latch at ss_cold
xn5 out n4 vss vss sg13_lv_nmos w=4.0u l=0.13u ng=2 $ only discharges sae at clk fall

* WORDLINE STOP
* stop_n falls with n4, one stage before sae's 50% point, and ends the read's wordline and column select in the
* predecoder and col_select, so that the done register only holds state.
xp6 stop_n n3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ rises at clk fall, after wl_en has fallen, so its edge is not timed and it is kept small on n3
xn6 stop_n n3 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ four predecoder NAND4 inputs, two col_select NAND3 inputs and 30 um, about 30 fF
.ends delay_chain
