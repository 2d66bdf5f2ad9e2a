sram32x8 standby current after a write, clock stopped low
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include fixture.sp
.include stimulus/standby_stimulus.sp
.include stimulus/array_zero.sp
.include stimulus/storage_save.sp

* chgtol is cut from the default 10 fC to 1 fC, about the charge on a bitcell node, so that the truncation-error
* check limits the step on the cells. At 10 fC a deselected cell flipped within one accepted step in a mismatch
* draw, so a looser value can bring the false flip back.
.option method=gear reltol=1e-3 chgtol=1e-15 klu
.save i(vsup_array) i(vsup_periphery) i(vsup_ctrl)
.tran 0.2n {t_stop} 0 0.5n

.control
run
let array_current = -i(vsup_array)
let periphery_current = -i(vsup_periphery)
let ctrl_current = -i(vsup_ctrl)
set wr_singlescale
set wr_vecnames
wrdata standby.txt all
.endc
.end
