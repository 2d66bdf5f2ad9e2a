sram_core write of both values into the cell of row 15, column 0, through the drawn decoder stage and drivers

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param ramp=50p
.csparam vsupply={vdd}
.option method=gear reltol=1e-4 chgtol=1e-16 klu

* SUPPLIES
vsup vdd 0 {vdd}
vsupa vdda 0 {vdd}
vgnd vss 0 0

* STIMULUS
* Two writes, 1 then 0. Precharge off, then column select and data, then write enable, then the row.
vpre pre_src 0 pwl(0 0 1.0n 0 {1.0n+ramp} {vdd} 4.6n {vdd} {4.6n+ramp} 0 6.0n 0 {6.0n+ramp} {vdd} 9.6n {vdd} {9.6n+ramp} 0)
vcs cs_src 0 pwl(0 0 1.1n 0 {1.1n+ramp} {vdd} 4.3n {vdd} {4.3n+ramp} 0 6.1n 0 {6.1n+ramp} {vdd} 9.3n {vdd} {9.3n+ramp} 0)
vcsn cs_n_src 0 pwl(0 {vdd} 1.1n {vdd} {1.1n+ramp} 0 4.3n 0 {4.3n+ramp} {vdd} 6.1n {vdd} {6.1n+ramp} 0 9.3n 0 {9.3n+ramp} {vdd})
vwe we_src 0 pwl(0 0 1.2n 0 {1.2n+ramp} {vdd} 4.2n {vdd} {4.2n+ramp} 0 6.2n 0 {6.2n+ramp} {vdd} 9.2n {vdd} {9.2n+ramp} 0)
vrow row_src 0 pwl(0 {vdd} 1.4n {vdd} {1.4n+ramp} 0 4.0n 0 {4.0n+ramp} {vdd} 6.4n {vdd} {6.4n+ramp} 0 9.0n 0 {9.0n+ramp} {vdd})
vdata d_src 0 pwl(0 {vdd} 5.0n {vdd} {5.0n+ramp} 0)

xbpre pre_ctl pre_src vdd vss sg13g2_buf_2
xbpl pl_n3 row_src vdd vss sg13g2_buf_2
xbph ph_n3 row_src vdd vss sg13g2_buf_2
xbcs0 cs0 cs_src vdd vss sg13g2_buf_2
xbcs0_n cs0_n cs_n_src vdd vss sg13g2_buf_2
xbcs1 cs1 vss vdd vss sg13g2_buf_2
xbcs1_n cs1_n vdd vdd vss sg13g2_buf_2
xbwe we_en we_src vdd vss sg13g2_buf_2
xbd d d_src vdd vss sg13g2_buf_2

* CORE
* Rows 0 to 14 and sae stay idle low.
xcore vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 pl_n3 ph_n3 pre_ctl pre_n bl1 blb1
+ cs0 cs0_n cs1 cs1_n we_en d vss sa_out sa_out_n dl dl_n vdd vdda vss sram_core

* UNDRAWN LOADS
* The core's configuration judges drawn cells only, so the loads are kit devices: a bitcell's six devices
* with the sizes of circuits/bitcell.sp (a unit test holds the two equal), and the column wire at the drawn pitch.
.subckt load_bitcell bl blb wl vdd vss
xpd_q q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpu_q q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xpg_q bl wl q vss sg13_lv_nmos w=0.15u l=0.18u ng=1
xpd_qb qb q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpu_qb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xpg_qb blb wl qb vss sg13_lv_nmos w=0.15u l=0.18u ng=1
.ends load_bitcell

* COLUMN 1
xc1_0 bl1 blb1 vss vdda vss load_bitcell
xc1_1 bl1 blb1 vss vdda vss load_bitcell
xc1_2 bl1 blb1 vss vdda vss load_bitcell
xc1_3 bl1 blb1 vss vdda vss load_bitcell
xc1_4 bl1 blb1 vss vdda vss load_bitcell
xc1_5 bl1 blb1 vss vdda vss load_bitcell
xc1_6 bl1 blb1 vss vdda vss load_bitcell
xc1_7 bl1 blb1 vss vdda vss load_bitcell
xc1_8 bl1 blb1 vss vdda vss load_bitcell
xc1_9 bl1 blb1 vss vdda vss load_bitcell
xc1_10 bl1 blb1 vss vdda vss load_bitcell
xc1_11 bl1 blb1 vss vdda vss load_bitcell
xc1_12 bl1 blb1 vss vdda vss load_bitcell
xc1_13 bl1 blb1 vss vdda vss load_bitcell
xc1_14 bl1 blb1 vss vdda vss load_bitcell
xc1_15 bl1 blb1 wl15 vdda vss load_bitcell
xpre_bl1 bl1 pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb1 blb1 pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq1 bl1 pre_n blb1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xcbl1 bl1 vss cparasitic c=3.81f $ 16 rows of 1.19 um
xcblb1 blb1 vss cparasitic c=3.81f $ as xcbl1

* ROW 15 IN COLUMNS 2 TO 15
xrow2 vdd vdd wl15 vdda vss load_bitcell
xrow3 vdd vdd wl15 vdda vss load_bitcell
xrow4 vdd vdd wl15 vdda vss load_bitcell
xrow5 vdd vdd wl15 vdda vss load_bitcell
xrow6 vdd vdd wl15 vdda vss load_bitcell
xrow7 vdd vdd wl15 vdda vss load_bitcell
xrow8 vdd vdd wl15 vdda vss load_bitcell
xrow9 vdd vdd wl15 vdda vss load_bitcell
xrow10 vdd vdd wl15 vdda vss load_bitcell
xrow11 vdd vdd wl15 vdda vss load_bitcell
xrow12 vdd vdd wl15 vdda vss load_bitcell
xrow13 vdd vdd wl15 vdda vss load_bitcell
xrow14 vdd vdd wl15 vdda vss load_bitcell
xrow15 vdd vdd wl15 vdda vss load_bitcell
xcwl15 wl15 vss cparasitic c=10.17f $ 15 columns of 3.39 um

* PRECHARGE GATES OF COLUMNS 2 TO 15 AND OF SLICES 1 TO 7
xpre_bl2 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb2 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq2 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl3 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb3 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq3 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl4 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb4 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq4 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl5 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb5 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq5 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl6 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb6 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq6 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl7 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb7 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq7 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl8 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb8 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq8 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl9 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb9 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq9 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl10 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb10 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq10 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl11 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb11 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq11 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl12 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb12 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq12 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl13 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb13 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq13 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl14 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb14 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq14 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_bl15 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_blb15 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xeq15 vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpre_dl1 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre_dl_n1 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xeq_dl1 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_dl2 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre_dl_n2 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xeq_dl2 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_dl3 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre_dl_n3 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xeq_dl3 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_dl4 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre_dl_n4 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xeq_dl4 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_dl5 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre_dl_n5 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xeq_dl5 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_dl6 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre_dl_n6 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xeq_dl6 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpre_dl7 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre_dl_n7 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xeq_dl7 vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xw_pre_n pre_n vss cparasitic c=10.17f $ 15 columns of 3.39 um

* SELECT WIRES
xw_cs0 cs0 vss cparasitic c=10.17f $ 15 columns of 3.39 um
xw_cs0_n cs0_n vss cparasitic c=10.17f $ 15 columns of 3.39 um
xw_cs1 cs1 vss cparasitic c=10.17f $ 15 columns of 3.39 um
xw_cs1_n cs1_n vss cparasitic c=10.17f $ 15 columns of 3.39 um
xw_we_en we_en vss cparasitic c=20f $ 100 um to the eight write drivers
xw_d d vss cparasitic c=4f

* INITIAL STATE
.ic v(xcore.xcol0.xcell0.q)=0 v(xcore.xcol0.xcell0.qb)={vdd}
.ic v(xcore.xcol0.xcell1.q)=0 v(xcore.xcol0.xcell1.qb)={vdd}
.ic v(xcore.xcol0.xcell2.q)=0 v(xcore.xcol0.xcell2.qb)={vdd}
.ic v(xcore.xcol0.xcell3.q)=0 v(xcore.xcol0.xcell3.qb)={vdd}
.ic v(xcore.xcol0.xcell4.q)=0 v(xcore.xcol0.xcell4.qb)={vdd}
.ic v(xcore.xcol0.xcell5.q)=0 v(xcore.xcol0.xcell5.qb)={vdd}
.ic v(xcore.xcol0.xcell6.q)=0 v(xcore.xcol0.xcell6.qb)={vdd}
.ic v(xcore.xcol0.xcell7.q)=0 v(xcore.xcol0.xcell7.qb)={vdd}
.ic v(xcore.xcol0.xcell8.q)=0 v(xcore.xcol0.xcell8.qb)={vdd}
.ic v(xcore.xcol0.xcell9.q)=0 v(xcore.xcol0.xcell9.qb)={vdd}
.ic v(xcore.xcol0.xcell10.q)=0 v(xcore.xcol0.xcell10.qb)={vdd}
.ic v(xcore.xcol0.xcell11.q)=0 v(xcore.xcol0.xcell11.qb)={vdd}
.ic v(xcore.xcol0.xcell12.q)=0 v(xcore.xcol0.xcell12.qb)={vdd}
.ic v(xcore.xcol0.xcell13.q)=0 v(xcore.xcol0.xcell13.qb)={vdd}
.ic v(xcore.xcol0.xcell14.q)=0 v(xcore.xcol0.xcell14.qb)={vdd}
.ic v(xcore.xcol0.xcell15.q)=0 v(xcore.xcol0.xcell15.qb)={vdd}
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vdd}
.ic v(xc1_1.q)=0 v(xc1_1.qb)={vdd}
.ic v(xc1_2.q)=0 v(xc1_2.qb)={vdd}
.ic v(xc1_3.q)=0 v(xc1_3.qb)={vdd}
.ic v(xc1_4.q)=0 v(xc1_4.qb)={vdd}
.ic v(xc1_5.q)=0 v(xc1_5.qb)={vdd}
.ic v(xc1_6.q)=0 v(xc1_6.qb)={vdd}
.ic v(xc1_7.q)=0 v(xc1_7.qb)={vdd}
.ic v(xc1_8.q)=0 v(xc1_8.qb)={vdd}
.ic v(xc1_9.q)=0 v(xc1_9.qb)={vdd}
.ic v(xc1_10.q)=0 v(xc1_10.qb)={vdd}
.ic v(xc1_11.q)=0 v(xc1_11.qb)={vdd}
.ic v(xc1_12.q)=0 v(xc1_12.qb)={vdd}
.ic v(xc1_13.q)=0 v(xc1_13.qb)={vdd}
.ic v(xc1_14.q)=0 v(xc1_14.qb)={vdd}
.ic v(xc1_15.q)=0 v(xc1_15.qb)={vdd}
.ic v(xrow2.q)=0 v(xrow2.qb)={vdd}
.ic v(xrow3.q)=0 v(xrow3.qb)={vdd}
.ic v(xrow4.q)=0 v(xrow4.qb)={vdd}
.ic v(xrow5.q)=0 v(xrow5.qb)={vdd}
.ic v(xrow6.q)=0 v(xrow6.qb)={vdd}
.ic v(xrow7.q)=0 v(xrow7.qb)={vdd}
.ic v(xrow8.q)=0 v(xrow8.qb)={vdd}
.ic v(xrow9.q)=0 v(xrow9.qb)={vdd}
.ic v(xrow10.q)=0 v(xrow10.qb)={vdd}
.ic v(xrow11.q)=0 v(xrow11.qb)={vdd}
.ic v(xrow12.q)=0 v(xrow12.qb)={vdd}
.ic v(xrow13.q)=0 v(xrow13.qb)={vdd}
.ic v(xrow14.q)=0 v(xrow14.qb)={vdd}
.ic v(xrow15.q)=0 v(xrow15.qb)={vdd}

.control
save v(wl15) v(xcore.xcol0.xcell15.q) v(xcore.xcol0.xcell15.qb) v(dl) v(dl_n)
tran 10p 10.5n 0 50p

let vdd = vsupply
let half = vdd/2
let q = v(xcore.xcol0.xcell15.q)
let qb = v(xcore.xcol0.xcell15.qb)
meas tran wl_one when v(wl15)=$&half rise=1
meas tran wl_zero when v(wl15)=$&half rise=2
let split = q - qb
meas tran flip_one when split=0 rise=1
meas tran flip_zero when split=0 fall=1
meas tran q_after_one find v(xcore.xcol0.xcell15.q) at=5.5n
meas tran q_after_zero find v(xcore.xcol0.xcell15.q) at=10.4n
let write_one_ns = (flip_one - wl_one)*1e9
let write_zero_ns = (flip_zero - wl_zero)*1e9
let write_ns = (write_one_ns + write_zero_ns + abs(write_one_ns - write_zero_ns))/2
print write_one_ns write_zero_ns write_ns q_after_one q_after_zero
.endc
.end
