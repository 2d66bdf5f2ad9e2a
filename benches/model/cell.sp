sram32x8 model parameters: bitcell read current with the wordline high and the bitlines at the precharge level
.include header.spice
.include cells.spice

.csparam vsupply={vdd}
.option method=gear reltol=1e-4 klu

* One cell holds 0 and reads on bl, the other holds 1 and reads on blb.
vsup vdd 0 {vdd}
vwl wl 0 {vdd}
vbl_zero bl_zero 0 {vdd}
vblb_zero blb_zero 0 {vdd}
vbl_one bl_one 0 {vdd}
vblb_one blb_one 0 {vdd}
xzero bl_zero blb_zero wl vdd 0 bitcell
xone bl_one blb_one wl vdd 0 bitcell
.ic v(xzero.q)=0 v(xzero.qb)={vdd} v(xone.q)={vdd} v(xone.qb)=0

.control
save i(vbl_zero) i(vblb_one)
tran 5p 1n uic
* The source delivers the read current, so ngspice gives it a negative sign.
meas tran i_zero avg i(vbl_zero) from=0.5n to=1n
meas tran i_one avg i(vblb_one) from=0.5n to=1n
let i_read_zero_ua = -1e6*i_zero
let i_read_one_ua = -1e6*i_one
print i_read_zero_ua i_read_one_ua
.endc

.end
