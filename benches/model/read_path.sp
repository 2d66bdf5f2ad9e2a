sram32x8 model parameters: address 30 read path from wl_en and sense_start to dout
.include header.spice
.include cells.spice
.include core_state.sp

.param ramp=50p
.csparam vsupply={vdd}
* The split is taken where sae reaches 0.25 V, as in the sense and read benches, below the tail's threshold.
.csparam sae_level=0.25
.option method=gear reltol=1e-4 klu

* SUPPLIES
vsup vdd 0 {vdd}
vsupa vdda 0 {vdd}
vgnd vss 0 0
vref dl_ref 0 {vdd-0.1}

* STIMULUS
* Three reads of bit 0, 3 ns apart: address 31 (0), address 30 (1) and address 31 again, so that dout rises
* and falls. The first read sets the floating nodes of the decoder and of the dummy sense line as every earlier
* access does in the macro. In the reads stop_n ends the wordline and the select at sae; a fourth cycle at
* address 30 without sense_start, as in a write, times their fall from wl_en.
vpre pre_src 0 pwl(0 0 0.1n 0 {0.1n+ramp} {vdd} 1.7n {vdd} {1.7n+ramp} 0 3.1n 0 {3.1n+ramp} {vdd} 4.7n {vdd} {4.7n+ramp} 0
+ 6.1n 0 {6.1n+ramp} {vdd} 7.7n {vdd} {7.7n+ramp} 0 9.1n 0 {9.1n+ramp} {vdd} 10.7n {vdd} {10.7n+ramp} 0)
vwlen wl_en_src 0 pwl(0 0 0.3n 0 {0.3n+ramp} {vdd} 1.5n {vdd} {1.5n+ramp} 0 3.3n 0 {3.3n+ramp} {vdd} 4.5n {vdd} {4.5n+ramp} 0
+ 6.3n 0 {6.3n+ramp} {vdd} 7.5n {vdd} {7.5n+ramp} 0 9.3n 0 {9.3n+ramp} {vdd} 10.5n {vdd} {10.5n+ramp} 0)
vstart start_src 0 pwl(0 0 0.3n 0 {0.3n+ramp} {vdd} 1.5n {vdd} {1.5n+ramp} 0 3.3n 0 {3.3n+ramp} {vdd} 4.5n {vdd} {4.5n+ramp} 0
+ 6.3n 0 {6.3n+ramp} {vdd} 7.5n {vdd} {7.5n+ramp} 0)
vaddr a0_src 0 pwl(0 {vdd} 2.2n {vdd} {2.2n+ramp} 0 5.2n 0 {5.2n+ramp} {vdd} 8.2n {vdd} {8.2n+ramp} 0)
vrst rst_src 0 pwl(0 0 0.05n 0 {0.05n+ramp} {vdd})

* wl_en and sense_start come from sg13g2_buf_4, as in the controller.
xbpre pre_ctl pre_src vdd vss sg13g2_buf_2
xbwl wl_en wl_en_src vdd vss sg13g2_buf_4
xbst sense_start start_src vdd vss sg13g2_buf_4
xbwe we_en vss vdd vss sg13g2_buf_2
xba a0 a0_src vdd vss sg13g2_buf_2
xbd d vss vdd vss sg13g2_buf_2
xbrst rst_n rst_src vdd vss sg13g2_buf_2

* ROW 15 DECODE AND COLUMN SELECT
xpre vdd vdd vdd vdd wl_en sense_start stop_n pl_n0 pl_n1 pl_n2 pl_n3 ph_n0 ph_n1 ph_n2 ph_n3 sense_track_n vdd vss predecoder
xcsel wl_en stop_n a0 cs0 cs0_n cs1 cs1_n vdd vss col_select
xdpl1 pl_n3 vdd wl_in3 vdd vss dec_final
xdpl2 pl_n3 vdd wl_in7 vdd vss dec_final
xdpl3 pl_n3 vdd wl_in11 vdd vss dec_final
xdph1 vdd ph_n3 wl_in12 vdd vss dec_final
xdph2 vdd ph_n3 wl_in13 vdd vss dec_final
xdph3 vdd ph_n3 wl_in14 vdd vss dec_final

* SLICE 0 AND OUTPUT
xcore vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 pl_n3 ph_n3 pre_ctl pre_n bl1 blb1
+ cs0 cs0_n cs1 cs1_n we_en d sae sa_out sa_out_n dl dl_n vdd vdda vss sram_core
xcol1 bl1 blb1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 pre_n vdd vdda vss column
xwires1 bl1 blb1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 vss column_wires
xchain sense_track_n sae stop_n vdd vss delay_chain
xlat0 sae sa_out sa_out_n rst_n dout vdd vss dout_latch
xcdout dout vss cparasitic c=5f
xload dout_x dout vdd vss sg13g2_dlygate4sd3_1

* ROW 15 IN COLUMNS 2 TO 15
xrow2 vdd vdd wl15 vdda vss bitcell
xrow3 vdd vdd wl15 vdda vss bitcell
xrow4 vdd vdd wl15 vdda vss bitcell
xrow5 vdd vdd wl15 vdda vss bitcell
xrow6 vdd vdd wl15 vdda vss bitcell
xrow7 vdd vdd wl15 vdda vss bitcell
xrow8 vdd vdd wl15 vdda vss bitcell
xrow9 vdd vdd wl15 vdda vss bitcell
xrow10 vdd vdd wl15 vdda vss bitcell
xrow11 vdd vdd wl15 vdda vss bitcell
xrow12 vdd vdd wl15 vdda vss bitcell
xrow13 vdd vdd wl15 vdda vss bitcell
xrow14 vdd vdd wl15 vdda vss bitcell
xrow15 vdd vdd wl15 vdda vss bitcell
xcwl15 wl15 vss cparasitic c=9.49f

* SLICES 1 TO 7 AS LOAD
* Bitlines and data lines sit at the precharge level, and each sense amplifier gets 100 mV so that it resolves.
xmux1 vdd vdd vdd vdd cs0 cs0_n cs1 cs1_n pre_n dl1 dl1_n vdd vss colmux
xmux2 vdd vdd vdd vdd cs0 cs0_n cs1 cs1_n pre_n dl2 dl2_n vdd vss colmux
xmux3 vdd vdd vdd vdd cs0 cs0_n cs1 cs1_n pre_n dl3 dl3_n vdd vss colmux
xmux4 vdd vdd vdd vdd cs0 cs0_n cs1 cs1_n pre_n dl4 dl4_n vdd vss colmux
xmux5 vdd vdd vdd vdd cs0 cs0_n cs1 cs1_n pre_n dl5 dl5_n vdd vss colmux
xmux6 vdd vdd vdd vdd cs0 cs0_n cs1 cs1_n pre_n dl6 dl6_n vdd vss colmux
xmux7 vdd vdd vdd vdd cs0 cs0_n cs1 cs1_n pre_n dl7 dl7_n vdd vss colmux
xsa1 vdd dl_ref sae so1 so1_n vdd vss sense_amp
xsa2 vdd dl_ref sae so2 so2_n vdd vss sense_amp
xsa3 vdd dl_ref sae so3 so3_n vdd vss sense_amp
xsa4 vdd dl_ref sae so4 so4_n vdd vss sense_amp
xsa5 vdd dl_ref sae so5 so5_n vdd vss sense_amp
xsa6 vdd dl_ref sae so6 so6_n vdd vss sense_amp
xsa7 vdd dl_ref sae so7 so7_n vdd vss sense_amp
xlat1 sae so1 so1_n rst_n dout1 vdd vss dout_latch
xlat2 sae so2 so2_n rst_n dout2 vdd vss dout_latch
xlat3 sae so3 so3_n rst_n dout3 vdd vss dout_latch
xlat4 sae so4 so4_n rst_n dout4 vdd vss dout_latch
xlat5 sae so5 so5_n rst_n dout5 vdd vss dout_latch
xlat6 sae so6 so6_n rst_n dout6 vdd vss dout_latch
xlat7 sae so7 so7_n rst_n dout7 vdd vss dout_latch
xffs ffs_q ffs_qn sae vss rst_n vdd vss sg13g2_dfrbp_1
* Precharge and equalise gates of columns 2 to 15, one device with the bitlines at vdd: 14 x (0.4 + 0.4 + 0.3) um
xpre_load vdd pre_n vdd vdd sg13_lv_pmos w=15.4u l=0.13u ng=14

* GLOBAL WIRES
xw_wl_en wl_en vss cparasitic c=6f
xw_sense_start sense_start vss cparasitic c=2f
xw_stop_n stop_n vss cparasitic c=6f
xw_sae sae vss cparasitic c=20f
xw_pre_n pre_n vss cparasitic c=10.17f
xw_a0 a0 vss cparasitic c=4f
xw_bl1 bl1 vss cparasitic c=0.68f
xw_blb1 blb1 vss cparasitic c=0.68f

.control
save v(dl) v(dl_n) v(sae) v(dout) v(wl_en) v(wl15) v(cs0) v(cs0_n) v(sense_start) v(pre_ctl) v(pre_n)
tran 5p 12n
let half = vsupply/2
let level = sae_level
let split = v(dl) - v(dl_n)

* DECODE AND SELECT
meas tran wordline_rise trig v(wl_en) val=$&half rise=2 targ v(wl15) val=$&half rise=2
meas tran wordline_fall trig v(wl_en) val=$&half fall=4 targ v(wl15) val=$&half fall=4
meas tran select_rise trig v(wl_en) val=$&half rise=2 targ v(cs0) val=$&half rise=1
meas tran select_fall trig v(wl_en) val=$&half fall=4 targ v(cs0) val=$&half fall=2
meas tran select_n_rise trig v(wl_en) val=$&half rise=2 targ v(cs0_n) val=$&half fall=1
meas tran select_n_fall trig v(wl_en) val=$&half fall=4 targ v(cs0_n) val=$&half rise=2
meas tran wordline_stop trig v(sae) val=$&half rise=2 targ v(wl15) val=$&half fall=2
meas tran select_stop trig v(sae) val=$&half rise=2 targ v(cs0) val=$&half fall=1
meas tran select_n_stop trig v(sae) val=$&half rise=2 targ v(cs0_n) val=$&half rise=1

* SENSE AND OUTPUT
meas tran sae_rise trig v(sense_start) val=$&half rise=2 targ v(sae) val=$&half rise=2
meas tran sae_fall trig v(sense_start) val=$&half fall=2 targ v(sae) val=$&half fall=2
meas tran sae_lead trig v(sae) val=$&level rise=2 targ v(sae) val=$&half rise=2
meas tran dout_rise trig v(sae) val=$&half rise=2 targ v(dout) val=$&half rise=1
meas tran dout_fall trig v(sae) val=$&half rise=3 targ v(dout) val=$&half fall=1
meas tran split_one find split when v(sae)=$&level rise=2
meas tran ready trig v(wl_en) val=$&half rise=2 targ split val=0.11 rise=1
meas tran wl_en_level trig v(wl_en) val=$&half rise=2 targ v(sae) val=$&level rise=2

* PRECHARGE DRIVER
meas tran precharge_rise trig v(pre_ctl) val=$&half rise=2 targ v(pre_n) val=$&half rise=2
meas tran precharge_fall trig v(pre_ctl) val=$&half fall=2 targ v(pre_n) val=$&half fall=2

* FIGURES IN NS AND MV
let wordline_rise_ns = 1e9*wordline_rise
let wordline_fall_ns = 1e9*wordline_fall
let select_rise_ns = 1e9*select_rise
let select_fall_ns = 1e9*select_fall
let select_n_rise_ns = 1e9*select_n_rise
let select_n_fall_ns = 1e9*select_n_fall
let wordline_stop_ns = 1e9*wordline_stop
let select_stop_ns = 1e9*select_stop
let select_n_stop_ns = 1e9*select_n_stop
let sae_rise_ns = 1e9*sae_rise
let sae_fall_ns = 1e9*sae_fall
let sae_lead_ns = 1e9*sae_lead
let dout_rise_ns = 1e9*dout_rise
let dout_fall_ns = 1e9*dout_fall
let split_one_mv = 1e3*split_one
let split_ready_ns = 1e9*(wl_en_level - ready)
let precharge_rise_ns = 1e9*precharge_rise
let precharge_fall_ns = 1e9*precharge_fall
print wordline_rise_ns wordline_fall_ns select_rise_ns select_fall_ns select_n_rise_ns select_n_fall_ns
print wordline_stop_ns select_stop_ns select_n_stop_ns
print sae_rise_ns sae_fall_ns sae_lead_ns dout_rise_ns dout_fall_ns split_one_mv split_ready_ns
print precharge_rise_ns precharge_fall_ns
.endc

.end
