sram32x8 read and write energy over steady 100 MHz reads that toggle every output and writes that flip every cell written
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include fixture.sp
.include stimulus/energy_stimulus.sp
.include stimulus/array_zero.sp

* chgtol is cut from the default 10 fC to 1 fC, about the charge on a bitcell node, so that the truncation-error
* check limits the step on the cells. At 10 fC a deselected cell flipped within one accepted step in a mismatch
* draw, so a looser value can bring the false flip back.
.option method=gear reltol=1e-3 chgtol=1e-15 klu rshunt=1e12
.save i(vsup_array) i(vsup_periphery) i(vsup_ctrl)
.tran 0.5n {t_stop}

* Reads of cycles 3 to 6, after two warm-up reads
.meas tran charge_array integ i(vsup_array) from=40n to=80n
.meas tran charge_periphery integ i(vsup_periphery) from=40n to=80n
.meas tran charge_ctrl integ i(vsup_ctrl) from=40n to=80n
.meas tran read_pj param='-vdd*(charge_array+charge_periphery+charge_ctrl)/4*1e12'
.meas tran array_pj param='-vdd*charge_array/4*1e12'
.meas tran periphery_pj param='-vdd*charge_periphery/4*1e12'
.meas tran ctrl_pj param='-vdd*charge_ctrl/4*1e12'

* Writes of cycles 10 to 13, after two writes that follow the reads
.meas tran write_charge_array integ i(vsup_array) from=110n to=150n
.meas tran write_charge_periphery integ i(vsup_periphery) from=110n to=150n
.meas tran write_charge_ctrl integ i(vsup_ctrl) from=110n to=150n
.meas tran write_pj param='-vdd*(write_charge_array+write_charge_periphery+write_charge_ctrl)/4*1e12'
.meas tran write_array_pj param='-vdd*write_charge_array/4*1e12'
.meas tran write_periphery_pj param='-vdd*write_charge_periphery/4*1e12'
.meas tran write_ctrl_pj param='-vdd*write_charge_ctrl/4*1e12'
.end
