read noise margin of the bitcell, wordline high and bitlines at vdd
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../circuits/bitcell.sp

vsupply vdd 0 dc {vdd}
vsweep sweep 0 dc 0

* BUTTERFLY
* The sweep forces q in one cell and qb in the other, which breaks each loop. The free node of each cell gives
* one read transfer curve, and both curves come from independent devices, as in one cell with mismatch.
xforce_q vdd vdd vdd vdd 0 bitcell
xforce_qb vdd vdd vdd vdd 0 bitcell
vforce_q xforce_q.q sweep dc 0
vforce_qb xforce_qb.qb sweep dc 0

.dc vsweep 0 {vdd} 1m

* The largest squares are found by benches/rnm.py, which reads this file.
.control
set wr_singlescale
set wr_vecnames
run
wrdata rnm_curves.txt v(xforce_q.qb) v(xforce_qb.q)
.endc

.end
