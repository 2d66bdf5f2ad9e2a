sram32x8 sense margin, address 30 read path with the offset of the core's own sense amplifier

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param ramp=50p
.csparam vsupply={vdd}
* The split is taken where sae reaches 0.25 V, below the tail's threshold at every corner (0.27 V at ff_hot).
.csparam sae_level=0.25
* Trapezoidal integration takes about a quarter less CPU than Gear here. Without mismatch it gave splits 1.1 to
* 2.3 mV above a run at reltol 1e-4 with chgtol 1e-16 (Gear) at tt and ss_cold, and offsets within one 0.2 mV
* step of Gear's on two draws at each.
.option method=trap reltol=1e-4 noinit

* SUPPLIES
vsup vdd 0 {vdd}
vsupa vdda 0 {vdd}
vgnd vss 0 0
vref dl_ref 0 {vdd-0.1}

* STIMULUS
* Bit 0 in the read bench's order: read address 31 holding 0, read address 30 holding 1, write 0 to it and 1 to
* address 31, read it again. The other column of the pair holds the opposite value in each read, and its falling
* bitline couples into the data line that should stay high (0.54 fF from blb1 to dl_n in the drawn core): 21 mV
* of the stored-0 split at ss_cold. The first read sets the floating nodes of the row decoder and of the dummy
* sense line as every earlier access does in the macro; from the operating point they sit low, and the wordline
* comes 7 ps and sae 12 ps late. The second read starts 2.0 ns after the first one's sense_start falls: stop_n
* rises through the delay chain's slow falling path, 1.3 ns after sense_start falls at ss_cold. A read 1.4 ns
* after it found stop_n at 0.71 V, its wordline 19 ps late and its stored-1 split at ss_cold 184 mV where it is
* now 230 mV. In the macro about 5 ns pass.
vpre pre_src 0 pwl(0 0 0.1n 0 {0.1n+ramp} {vdd} 1.7n {vdd} {1.7n+ramp} 0 3.3n 0 {3.3n+ramp} {vdd} 4.8n {vdd} {4.8n+ramp} 0
+ 5.6n 0 {5.6n+ramp} {vdd} 7.2n {vdd} {7.2n+ramp} 0 8.2n 0 {8.2n+ramp} {vdd} 9.8n {vdd} {9.8n+ramp} 0
+ 10.8n 0 {10.8n+ramp} {vdd})
vwlen wl_en_src 0 pwl(0 0 0.3n 0 {0.3n+ramp} {vdd} 1.5n {vdd} {1.5n+ramp} 0 3.5n 0 {3.5n+ramp} {vdd} 4.6n {vdd} {4.6n+ramp} 0
+ 5.8n 0 {5.8n+ramp} {vdd} 7.0n {vdd} {7.0n+ramp} 0 8.4n 0 {8.4n+ramp} {vdd} 9.6n {vdd} {9.6n+ramp} 0
+ 11.0n 0 {11.0n+ramp} {vdd})
vstart start_src 0 pwl(0 0 0.3n 0 {0.3n+ramp} {vdd} 1.5n {vdd} {1.5n+ramp} 0 3.5n 0 {3.5n+ramp} {vdd} 4.6n {vdd} {4.6n+ramp} 0
+ 11.0n 0 {11.0n+ramp} {vdd})
vween we_en_src 0 pwl(0 0 6.0n 0 {6.0n+ramp} {vdd} 6.9n {vdd} {6.9n+ramp} 0 8.6n 0 {8.6n+ramp} {vdd} 9.5n {vdd} {9.5n+ramp} 0)
vaddr a0_src 0 pwl(0 {vdd} 2.2n {vdd} {2.2n+ramp} 0 7.6n 0 {7.6n+ramp} {vdd} 10.2n {vdd} {10.2n+ramp} 0)
vdata d_src 0 pwl(0 0 7.6n 0 {7.6n+ramp} {vdd} 10.2n {vdd} {10.2n+ramp} 0)
vrst rst_src 0 pwl(0 0 0.05n 0 {0.05n+ramp} {vdd})

* The controller drives wl_en and sense_start from sg13g2_buf_4. The slower buf_2 edges put the wordline 28 ps
* and sae 23 ps later, and cost 5 mV of split at ss_cold.
xbpre pre_ctl pre_src vdd vss sg13g2_buf_2
xbwl wl_en wl_en_src vdd vss sg13g2_buf_4
xbst sense_start start_src vdd vss sg13g2_buf_4
xbwe we_en we_en_src vdd vss sg13g2_buf_2
xba a0 a0_src vdd vss sg13g2_buf_2
xbd d d_src vdd vss sg13g2_buf_2
xbrst rst_n rst_src vdd vss sg13g2_buf_2

* OFFSET SEARCH DRIVE
* Open during the reads; the search sets 1 kohm and the levels by alter.
vsp search_p 0 {vdd}
vsn search_n 0 {vdd}
rsp search_p dl 1e12
rsn search_n dl_n 1e12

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
xffd ffd_q ffd_qn vss dout rst_n vdd vss sg13g2_dfrbp_1

* LOADS
* The read's loads outside slice 0 and column 1 are blocks repeated with the same inputs, so each set of copies
* stands as one copy of the block's kit devices with m set to the count, as the architecture allows loads to be
* lumped (Replica-bitline timing option, its cost paragraph). The load_ subcircuits below have the devices and sizes of circuits/bitcell.sp,
* colmux.sp, sense_amp.sp and dout_latch.sp, with m={copies} on each, and tests/test_sense_loads.py holds them
* equal. A lumped copy takes one mismatch draw for all of its copies; none of them is on the path that sets the
* split or the offset.
.subckt load_bitcell bl blb wl vdd vss copies=1
xpd_q q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m={copies}
xpu_q q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m={copies}
xpg_q bl wl q vss sg13_lv_nmos w=0.15u l=0.18u ng=1 m={copies}
xpd_qb qb q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m={copies}
xpu_qb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m={copies}
xpg_qb blb wl qb vss sg13_lv_nmos w=0.15u l=0.18u ng=1 m={copies}
.ends load_bitcell

.subckt load_colmux bl0 blb0 bl1 blb1 cs0 cs0_n cs1 cs1_n pre_n dl dl_n vdd vss copies=1
xn0 bl0 cs0 dl vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m={copies}
xp0 bl0 cs0_n dl vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m={copies}
xn0b blb0 cs0 dl_n vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m={copies}
xp0b blb0 cs0_n dl_n vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m={copies}
xn1 bl1 cs1 dl vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m={copies}
xp1 bl1 cs1_n dl vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m={copies}
xn1b blb1 cs1 dl_n vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m={copies}
xp1b blb1 cs1_n dl_n vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m={copies}
xpre_dl dl pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m={copies}
xpre_dl_n dl_n pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m={copies}
xeq dl pre_n dl_n vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m={copies}
.ends load_colmux

.subckt load_sense_amp dl dl_n sae sa_out sa_out_n vdd vss copies=1
xiso dl sae sp vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m={copies}
xiso_n dl_n sae sn vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m={copies}
xn sp sn tail vss sg13_lv_nmos w=1.0u l=0.25u ng=1 m={copies}
xn_n sn sp tail vss sg13_lv_nmos w=1.0u l=0.25u ng=1 m={copies}
xp sp sn vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m={copies}
xp_n sn sp vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m={copies}
xtail tail sae vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m={copies}
xbo_p sa_out sn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m={copies}
xbo_n sa_out sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m={copies}
xbn_p sa_out_n sp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m={copies}
xbn_n sa_out_n sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m={copies}
.ends load_sense_amp

.subckt load_dout_latch sae sa_out sa_out_n rst_n dout vdd vss copies=1
xs_p1 set_n sa_out vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={copies}
xs_p2 set_n sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={copies}
xs_p3 set_n rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={copies}
xs_n1 set_n sa_out s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m={copies}
xs_n2 s1 sae s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m={copies}
xs_n3 s2 rst_n vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m={copies}
xr_p1 reset_n sa_out_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={copies}
xr_p2 reset_n sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={copies}
xr_p3 reset_n rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={copies}
xr_n1 reset_n sa_out_n r1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m={copies}
xr_n2 r1 sae r2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m={copies}
xr_n3 r2 rst_n vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m={copies}
xq_p1 q set_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={copies}
xq_p2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={copies}
xq_n1 q set_n q1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={copies}
xq_n2 q1 qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={copies}
xqb_p1 qb reset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={copies}
xqb_p2 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={copies}
xqb_p3 qb rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={copies}
xqb_n1 qb reset_n b1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m={copies}
xqb_n2 b1 q b2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m={copies}
xqb_n3 b2 rst_n vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m={copies}
xo_p dout qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m={copies}
xo_n dout qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={copies}
.ends load_dout_latch

* Row 15 in columns 2 to 15: the cells hold 1 and 0 in turn, 7 of each, with their bitlines at the precharge level.
xrow_one vdd vdd wl15 vdda vss load_bitcell copies=7
xrow_zero vdd vdd wl15 vdda vss load_bitcell copies=7
xcwl15 wl15 vss cparasitic c=9.49f $ 14 columns of 3.39 um

* Slices 1 to 7: bitlines and data lines sit at the precharge level, and each sense amplifier gets 100 mV so that
* it resolves cleanly.
xmux_load vdd vdd vdd vdd cs0 cs0_n cs1 cs1_n pre_n dl_load dl_load_n vdd vss load_colmux copies=7
xsa_load vdd dl_ref sae so_load so_load_n vdd vss load_sense_amp copies=7
xlat_load sae so_load so_load_n rst_n dout_load vdd vss load_dout_latch copies=7
xffs ffs_q ffs_qn sae vss rst_n vdd vss sg13g2_dfrbp_1
* Precharge and equalise gates of columns 2 to 15, as one device with the
* bitlines at vdd: 14 x (0.4 + 0.4 + 0.3) um.
xpre_load vdd pre_n vdd vdd sg13_lv_pmos w=15.4u l=0.13u ng=14

* GLOBAL WIRES
xw_wl_en wl_en vss cparasitic c=6f
xw_sense_start sense_start vss cparasitic c=2f
xw_stop_n stop_n vss cparasitic c=6f
xw_sae sae vss cparasitic c=20f
xw_pre_n pre_n vss cparasitic c=10.17f $ 15 columns of 3.39 um
xw_a0 a0 vss cparasitic c=4f
xw_bl1 bl1 vss cparasitic c=0.68f $ one column of 3.39 um into the mux
xw_blb1 blb1 vss cparasitic c=0.68f $ as xw_bl1

* INITIAL STATE
* Checkerboard, cell (row, column) holds (row + column) mod 2, so address 30 starts at 1.
.ic v(xcore.xcol0.xcell0.q)=0 v(xcore.xcol0.xcell0.qb)={vdd} v(xcore.xcol0.xcell1.q)={vdd} v(xcore.xcol0.xcell1.qb)=0
.ic v(xcore.xcol0.xcell2.q)=0 v(xcore.xcol0.xcell2.qb)={vdd} v(xcore.xcol0.xcell3.q)={vdd} v(xcore.xcol0.xcell3.qb)=0
.ic v(xcore.xcol0.xcell4.q)=0 v(xcore.xcol0.xcell4.qb)={vdd} v(xcore.xcol0.xcell5.q)={vdd} v(xcore.xcol0.xcell5.qb)=0
.ic v(xcore.xcol0.xcell6.q)=0 v(xcore.xcol0.xcell6.qb)={vdd} v(xcore.xcol0.xcell7.q)={vdd} v(xcore.xcol0.xcell7.qb)=0
.ic v(xcore.xcol0.xcell8.q)=0 v(xcore.xcol0.xcell8.qb)={vdd} v(xcore.xcol0.xcell9.q)={vdd} v(xcore.xcol0.xcell9.qb)=0
.ic v(xcore.xcol0.xcell10.q)=0 v(xcore.xcol0.xcell10.qb)={vdd} v(xcore.xcol0.xcell11.q)={vdd} v(xcore.xcol0.xcell11.qb)=0
.ic v(xcore.xcol0.xcell12.q)=0 v(xcore.xcol0.xcell12.qb)={vdd} v(xcore.xcol0.xcell13.q)={vdd} v(xcore.xcol0.xcell13.qb)=0
.ic v(xcore.xcol0.xcell14.q)=0 v(xcore.xcol0.xcell14.qb)={vdd} v(xcore.xcol0.xcell15.q)={vdd} v(xcore.xcol0.xcell15.qb)=0
.ic v(xcol1.xcell0.q)={vdd} v(xcol1.xcell0.qb)=0 v(xcol1.xcell1.q)=0 v(xcol1.xcell1.qb)={vdd}
.ic v(xcol1.xcell2.q)={vdd} v(xcol1.xcell2.qb)=0 v(xcol1.xcell3.q)=0 v(xcol1.xcell3.qb)={vdd}
.ic v(xcol1.xcell4.q)={vdd} v(xcol1.xcell4.qb)=0 v(xcol1.xcell5.q)=0 v(xcol1.xcell5.qb)={vdd}
.ic v(xcol1.xcell6.q)={vdd} v(xcol1.xcell6.qb)=0 v(xcol1.xcell7.q)=0 v(xcol1.xcell7.qb)={vdd}
.ic v(xcol1.xcell8.q)={vdd} v(xcol1.xcell8.qb)=0 v(xcol1.xcell9.q)=0 v(xcol1.xcell9.qb)={vdd}
.ic v(xcol1.xcell10.q)={vdd} v(xcol1.xcell10.qb)=0 v(xcol1.xcell11.q)=0 v(xcol1.xcell11.qb)={vdd}
.ic v(xcol1.xcell12.q)={vdd} v(xcol1.xcell12.qb)=0 v(xcol1.xcell13.q)=0 v(xcol1.xcell13.qb)={vdd}
.ic v(xcol1.xcell14.q)={vdd} v(xcol1.xcell14.qb)=0 v(xcol1.xcell15.q)=0 v(xcol1.xcell15.qb)={vdd}
.ic v(xrow_one.q)={vdd} v(xrow_one.qb)=0 v(xrow_zero.q)=0 v(xrow_zero.qb)={vdd}

.control
save v(dl) v(dl_n) v(sae) v(sa_out) v(sa_out_n) v(dout) v(wl_en) v(wl15) v(sense_start) v(sense_track_n)
tran 10p 12.8n 0 50p

* READS
let vdd = vsupply
let half = vdd/2
let level = sae_level
let split = v(dl) - v(dl_n)
let common = (v(dl) + v(dl_n))/2
meas tran split_one find split when v(sae)=$&level rise=2
meas tran split_zero_neg find split when v(sae)=$&level rise=3
meas tran common_one find common when v(sae)=$&half rise=2
meas tran common_zero find common when v(sae)=$&half rise=3
meas tran t_sae when v(sae)=$&half rise=2
meas tran t_start when v(sense_start)=$&half rise=2
meas tran t_wordline trig v(wl_en) val=$&half rise=2 targ v(wl15) val=$&half rise=2
meas tran t_dummy trig v(sense_start) val=$&half rise=2 targ v(sense_track_n) val=$&half fall=2
meas tran t_chain trig v(sense_track_n) val=$&half fall=2 targ v(sae) val=$&half rise=2
meas tran t_wl_en_sae trig v(wl_en) val=$&half rise=2 targ v(sae) val=$&half rise=2
meas tran t_wl_en_level trig v(wl_en) val=$&half rise=2 targ v(sae) val=$&level rise=2
meas tran t_ready trig v(wl_en) val=$&half rise=2 targ split val=0.11 rise=1
meas tran t_sa trig v(sae) val=$&half rise=2 targ v(sa_out) val=$&half rise=1
meas tran t_dout_one trig v(sae) val=$&half rise=2 targ v(dout) val=$&half rise=1
meas tran t_dout_zero trig v(sae) val=$&half rise=3 targ v(dout) val=$&half fall=1
meas tran dout_held find v(dout) at=10.8n
let wordline_ns = 1e9*t_wordline
let dummy_ns = 1e9*t_dummy
let chain_ns = 1e9*t_chain
let wl_en_to_sae_ns = 1e9*t_wl_en_sae
let split_ready_ns = 1e9*(t_wl_en_level - t_ready)
let sa_ns = 1e9*t_sa
let latch_one_ns = 1e9*t_dout_one
let latch_zero_ns = 1e9*t_dout_zero
let dout_held_v = dout_held
print wordline_ns dummy_ns chain_ns wl_en_to_sae_ns split_ready_ns sa_ns latch_one_ns latch_zero_ns dout_held_v
* The search holds the lines about the reads' common mode at sae's 50% point. At the 0.25 V level the search's
* inputs moved, and two of the 150 sign-off draws stopped in a search run with a time step too small as the latch
* regenerated under the trapezoidal rule.
let common_mode = (common_one + common_zero)/2
let split_one_mv = 1000*split_one
let split_zero_mv = -1000*split_zero_neg
let search_stop = t_sae - t_start + 1.4n
set vcm = "$&common_mode"
set splitone = "$&split_one_mv"
set splitzero = "$&split_zero_mv"
set halfv = "$&half"
set stopv = "$&search_stop"

* OFFSET SEARCH
* Mux closed, precharge off, 1 kohm sources hold the data lines about the reads'
* common mode, and sense_start fires with the reads' edge at 0.3 ns; each run stops
* about 1 ns after its sae.
* Ten halvings of +-100 mV leave a 0.2 mV bracket. alter keeps this sample's
* mismatch, since nothing is reloaded.
alter @vwlen[pwl] = [ 0 0 10n 0 ]
alter @vween[pwl] = [ 0 0 10n 0 ]
alter @vpre[pwl] = [ 0 0 0.1n 0 0.15n $&vdd ]
alter @vstart[pwl] = [ 0 0 0.3n 0 0.35n $&vdd ]
alter rsp 1k
alter rsn 1k
* reltol 3e-4 gave the same offset as 1e-4 at ss_cold in 30% less time.
option reltol=3e-4
* The bracket is shifted by 0.3 mV so that no step lands on zero, where a
* mismatch-free amplifier never resolves.
set lo = -0.1003
set hi = 0.0997
set unresolved = 0
repeat 10
  let mid = ($lo + $hi)/2
  let top = $vcm + mid/2
  let bottom = $vcm - mid/2
  alter vsp dc = $&top
  alter vsn dc = $&bottom
  set midv = "$&mid"
  * uic skips an operating point with gmin stepping. The circuit settles from
  * zero long before sense_start, and the cells keep their .ic values.
  tran 10p $stopv 0 50p uic
  let last = length(v(sa_out)) - 1
  let decision = v(sa_out)[last] - v(sa_out_n)[last]
  let bracket = $hi - $lo
  * An input within about a millivolt of the offset leaves the latch short of a full swing by the end
  * of the run. Its lean still gives the side, so the halving goes on; more than two such steps while
  * the bracket is wider than 2 mV mean an amplifier that does not resolve.
  if abs(decision) < $halfv
    if bracket > 2m
      let count = $unresolved + 1
      set unresolved = "$&count"
    end
  end
  if decision > 0
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end

* FIGURES
* offset_mv is the dl - dl_n at which the amplifier flips. A stored 1 reads
* right while its split exceeds the offset, a stored 0 while its split exceeds
* minus the offset, so both margins are positive when the read is safe.
let offset = ($lo + $hi)/2
if $unresolved > 2
  echo "error: the sense amplifier did not resolve in the offset search"
else
  if abs(offset) > 99m
    echo "error: the offset lies outside the search range"
  else
    let offset_mv = 1000*offset
    let margin_mv = $splitone - offset_mv
    let margin_zero_mv = $splitzero + offset_mv
    let split_one_mv = $splitone
    let split_zero_mv = $splitzero
    print split_one_mv split_zero_mv offset_mv margin_mv margin_zero_mv
  end
end
.endc

.end
