sram32x8 write of both values into the cell of address 30, half-selected by a write to address 31
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include fixture.sp
.include stimulus/write_stimulus.sp
.include stimulus/array_zero.sp

* chgtol is cut from the default 10 fC to 1 fC, about the charge on a bitcell node, so that the truncation-error
* check limits the step on the cells. At 10 fC a deselected cell flipped within one accepted step in a mismatch
* draw, so a looser value can bring the false flip back.
.option method=gear reltol=1e-3 chgtol=1e-15 klu rshunt=1e12
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(wl_en) v(pre_n) v(we_en) v(wl15) v(cs0) v(cs1)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(xcore.xcol0.xcell15.q) v(xcore.xcol0.xcell15.qb)
.tran 0.5n {t_stop}

.control
run
let wl_en = v(wl_en)
let pre_n = v(pre_n)
let we_en = v(we_en)
let wl15 = v(wl15)
let cs0 = v(cs0)
let cs1 = v(cs1)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let d6 = v(d6)
let d7 = v(d7)
let q15 = v(xcore.xcol0.xcell15.q)
let qb15 = v(xcore.xcol0.xcell15.qb)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata write.txt clk v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) wl_en pre_n we_en wl15 cs0 cs1 d0 d1 d2 d3 d4 d5 d6 d7 q15 qb15
.endc
.end
