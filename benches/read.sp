sram32x8 read of both polarities at address 30, with stage and order-of-events intervals
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include fixture.sp
.include stimulus/read_stimulus.sp
.include stimulus/array_zero.sp

* chgtol is cut from the default 10 fC to 1 fC, about the charge on a bitcell node, so that the truncation-error
* check limits the step on the cells. At 10 fC a deselected cell flipped within one accepted step in a mismatch
* draw, so a looser value can bring the false flip back.
.option method=gear reltol=1e-3 chgtol=1e-15 klu rshunt=1e12
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(wl_en) v(pre_n) v(sae) v(wl0) v(wl15) v(cs0) v(cs1)
.save v(a1) v(a2) v(a3) v(a4) v(dl0) v(dl_n0)
.tran 0.5n {t_stop}

.control
run
let wl_en = v(wl_en)
let pre_n = v(pre_n)
let sae = v(sae)
let wl0 = v(wl0)
let wl15 = v(wl15)
let cs0 = v(cs0)
let cs1 = v(cs1)
let a1 = v(a1)
let a2 = v(a2)
let a3 = v(a3)
let a4 = v(a4)
let dl0 = v(dl0)
let dl_n0 = v(dl_n0)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata read.txt clk v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) wl_en pre_n sae wl0 wl15 cs0 cs1 a1 a2 a3 a4 dl0 dl_n0
.endc
.end
