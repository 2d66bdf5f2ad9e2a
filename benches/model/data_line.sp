sram32x8 model parameters: capacitance on the data lines of slice 0 with column 0 selected
.include header.spice
.include cells.spice
.include core_state_line.sp

.param ramp=50p
.param i_probe=20u
.csparam vsupply={vdd}
.csparam iprobe={i_probe}
.option method=gear reltol=1e-4 klu

* SUPPLIES
vsup vdd 0 {vdd}
vsupa vdda 0 {vdd}
vgnd vss 0 0

* STIMULUS
* Precharge off at 0.5 ns, column 0 selected throughout and every wordline low. A 20 uA sink then draws on dl
* from 1 to 1.6 ns and on dl_n from 2 to 2.6 ns, as a cell would through the open mux.
vpre pre_src 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd})
xbpre pre_ctl pre_src vdd vss sg13g2_buf_2
xbpl pl_n3 vdd vdd vss sg13g2_buf_2
xbph ph_n3 vdd vdd vss sg13g2_buf_2
xbcs0 cs0 vdd vdd vss sg13g2_buf_2
xbcs0_n cs0_n vss vdd vss sg13g2_buf_2
xbcs1 cs1 vss vdd vss sg13g2_buf_2
xbcs1_n cs1_n vdd vdd vss sg13g2_buf_2
xbwe we_en vss vdd vss sg13g2_buf_2
xbd d vss vdd vss sg13g2_buf_2
xbsae sae vss vdd vss sg13g2_buf_4
isink_dl dl vss pwl(0 0 1n 0 {1n+10p} {i_probe} 1.6n {i_probe} {1.6n+10p} 0)
isink_dl_n dl_n vss pwl(0 0 2n 0 {2n+10p} {i_probe} 2.6n {i_probe} {2.6n+10p} 0)

* SLICE 0
xcore vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 pl_n3 ph_n3 pre_ctl pre_n bl1 blb1
+ cs0 cs0_n cs1 cs1_n we_en d sae sa_out sa_out_n dl dl_n vdd vdda vss sram_core
xcol1 bl1 blb1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 pre_n vdd vdda vss column
xwires1 bl1 blb1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 vss column_wires
xw_bl1 bl1 vss cparasitic c=0.68f
xw_blb1 blb1 vss cparasitic c=0.68f
xw_pre_n pre_n vss cparasitic c=10.17f

.control
save v(dl) v(dl_n)
tran 5p 2.8n
* The first 0.1 ns of each ramp are left out while the mux settles.
meas tran dl_start find v(dl) at=1.1n
meas tran dl_end find v(dl) at=1.6n
meas tran dl_n_start find v(dl_n) at=2.1n
meas tran dl_n_end find v(dl_n) at=2.6n
let window_ns = 0.5
let probe_ua = 1e6*iprobe
let dl_drop_mv = 1e3*(dl_start - dl_end)
let dl_n_drop_mv = 1e3*(dl_n_start - dl_n_end)
print probe_ua window_ns dl_drop_mv dl_n_drop_mv
.endc

.end
