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
* comes 7 ps and sae 12 ps late.
vpre pre_src 0 pwl(0 0 0.1n 0 {0.1n+ramp} {vdd} 1.7n {vdd} {1.7n+ramp} 0 2.7n 0 {2.7n+ramp} {vdd} 4.8n {vdd} {4.8n+ramp} 0
+ 5.6n 0 {5.6n+ramp} {vdd} 7.2n {vdd} {7.2n+ramp} 0 8.2n 0 {8.2n+ramp} {vdd} 9.8n {vdd} {9.8n+ramp} 0
+ 10.8n 0 {10.8n+ramp} {vdd})
vwlen wl_en_src 0 pwl(0 0 0.3n 0 {0.3n+ramp} {vdd} 1.5n {vdd} {1.5n+ramp} 0 2.9n 0 {2.9n+ramp} {vdd} 4.6n {vdd} {4.6n+ramp} 0
+ 5.8n 0 {5.8n+ramp} {vdd} 7.0n {vdd} {7.0n+ramp} 0 8.4n 0 {8.4n+ramp} {vdd} 9.6n {vdd} {9.6n+ramp} 0
+ 11.0n 0 {11.0n+ramp} {vdd})
vstart start_src 0 pwl(0 0 0.3n 0 {0.3n+ramp} {vdd} 1.5n {vdd} {1.5n+ramp} 0 2.9n 0 {2.9n+ramp} {vdd} 4.6n {vdd} {4.6n+ramp} 0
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
* Row 15's a1 input and two current sinks that stand in for the cell. Both sinks are off in the reads. The search
* deselects the row and sets the sinks by alter.
vrow row_a1 0 {vdd}
isink dl 0 pwl(0 0 1n 0)
isink_n dl_n 0 pwl(0 0 1n 0)

* ROW 15 DECODE AND COLUMN SELECT
xpre row_a1 vdd vdd vdd wl_en sense_start pl_n0 pl_n1 pl_n2 pl_n3 ph_n0 ph_n1 ph_n2 ph_n3 sense_track_n vdd vss predecoder
xcsel wl_en a0 cs0 cs0_n cs1 cs1_n vdd vss col_select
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
xchain sense_track_n sae vdd vss delay_chain
xlat0 sae sa_out sa_out_n rst_n dout vdd vss dout_latch
xcdout dout vss cparasitic c=5f
xffd ffd_q ffd_qn vss dout rst_n vdd vss sg13g2_dfrbp_1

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
xcwl15 wl15 vss cparasitic c=9.49f $ 14 columns of 3.39 um

* SLICES 1 TO 7 AS LOAD
* Bitlines and data lines sit at the precharge level, and each sense amplifier
* gets 100 mV so that it resolves cleanly.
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
* Precharge and equalise gates of columns 2 to 15, as one device with the
* bitlines at vdd: 14 x (0.4 + 0.4 + 0.3) um.
xpre_load vdd pre_n vdd vdd sg13_lv_pmos w=15.4u l=0.13u ng=14

* GLOBAL WIRES
xw_wl_en wl_en vss cparasitic c=6f
xw_sense_start sense_start vss cparasitic c=2f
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
.ic v(xrow2.q)={vdd} v(xrow2.qb)=0 v(xrow3.q)=0 v(xrow3.qb)={vdd} v(xrow4.q)={vdd} v(xrow4.qb)=0
.ic v(xrow5.q)=0 v(xrow5.qb)={vdd} v(xrow6.q)={vdd} v(xrow6.qb)=0 v(xrow7.q)=0 v(xrow7.qb)={vdd}
.ic v(xrow8.q)={vdd} v(xrow8.qb)=0 v(xrow9.q)=0 v(xrow9.qb)={vdd} v(xrow10.q)={vdd} v(xrow10.qb)=0
.ic v(xrow11.q)=0 v(xrow11.qb)={vdd} v(xrow12.q)={vdd} v(xrow12.qb)=0 v(xrow13.q)=0 v(xrow13.qb)={vdd}
.ic v(xrow14.q)={vdd} v(xrow14.qb)=0 v(xrow15.q)=0 v(xrow15.qb)={vdd}
* Bitlines and data lines precharged. The search starts from this state rather than an operating point, and a line
* still charging from zero would couple into the floating data lines.
.ic v(dl)={vdd} v(dl_n)={vdd} v(xcore.bl0)={vdd} v(xcore.blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}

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
meas tran common_one find common when v(sae)=$&level rise=2
meas tran common_zero find common when v(sae)=$&level rise=3
meas tran high_one find v(dl) when v(sae)=$&level rise=2
meas tran high_zero find v(dl_n) when v(sae)=$&level rise=3
meas tran t_sae when v(sae)=$&half rise=2
meas tran t_level when v(sae)=$&level rise=2
meas tran t_row when v(wl15)=$&half rise=2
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
let common_mode = (common_one + common_zero)/2
let split_one_mv = 1000*split_one
let split_zero_mv = -1000*split_zero_neg
let search_stop = t_sae - t_start + 1.4n
set splitone = "$&split_one_mv"
set splitzero = "$&split_zero_mv"
set vddv = "$&vdd"
set halfv = "$&half"
set levelv = "$&level"
set readcommonv = "$&common_mode"
set stopv = "$&search_stop"

* OFFSET SEARCH
* Each run repeats the stored-1 read's timing from 0.3 ns with row 15 deselected, so the lines float on their own
* capacitance with column 0 selected, and the two sinks discharge them from the reads' wordline time until 0.2 ns
* after sae. The sinks' mean sets the common mode at sae_level to the reads', and their difference the split.
* The offset is the split at sae_level at which the decision flips, measured in the runs on either side of it, so
* the sinks' own scale and any imbalance of the two lines do not enter it.
* alter keeps this sample's mismatch, since nothing is reloaded.
* The stored-1 read's wl_en and sense_start edges start at 2.9 ns, the search's at 0.3 ns.
let shift = 2.6n
let sink_on = t_row - shift
let sink_off = t_sae - shift + 0.2n
let sink_up = sink_on + 50p
let sink_down = sink_off + 50p
let drop = vdd - common_mode
* The edges of pre_n and the column select lift the floating lines (about 40 mV at ss_cold), which the line
* that stays high in each read shows. The first sink is guessed from 25 fF on each line (the model bench's
* data-line figure is 24 to 26.5 fF) and that lift; the first run then gives the discharge per unit of sink, and
* later runs correct both by secant from the run before.
let lift = (high_one + high_zero)/2 - vdd
let gain = (t_level - t_row)/25f
let sink = (drop + lift)/gain
set liftv = "$&lift"
set onv = "$&sink_on"
set upv = "$&sink_up"
set offv = "$&sink_off"
set downv = "$&sink_down"
set dropv = "$&drop"
set sinkv = "$&sink"
set gainv = "$&gain"
alter @vwlen[pwl] = [ 0 0 0.3n 0 0.35n $&vdd ]
alter @vstart[pwl] = [ 0 0 0.3n 0 0.35n $&vdd ]
alter @vpre[pwl] = [ 0 0 0.1n 0 0.15n $&vdd ]
alter @vween[pwl] = [ 0 0 10n 0 ]
alter @vaddr[pwl] = [ 0 0 10n 0 ]
alter vrow dc = 0
* reltol 3e-4 gave the same offset as 1e-4 at ss_cold in 30% less time.
option reltol=3e-4

* The first run aims 0.3 mV off zero, so that it never lands on zero, where a mismatch-free amplifier never
* resolves. Its sinks do not yet give the reads' common mode, and the offset moves with the common mode, so its
* decision is not used: the bracket is set 85 mV either side of where it landed, which ten more runs close to
* 0.2 mV.
set lo = -0.0853
set hi = 0.0847
set lo_known = 0
set hi_known = 0
set lo_diff = 0
set hi_diff = 0
set last_diff = 0
set last_split = 0
set last_sink = 0
set last_drop = 0
set unresolved = 0
set retried = 0
set side = 0
set last_side = 0
set same_side = 0
set runs = 0
set failed = 0
let bracket = ($hi) - ($lo)
while bracket > 0.2m
  let count = $runs + 1
  set runs = "$&count"
  if count > 14
    break
  end

  * Sink difference for the middle of the bracket. Between two ends found after the first run it is interpolated,
  * unless the last two runs moved the same end: an end left behind that way lets the interpolation fall short of
  * the middle run after run, so the step is then taken from the last run.
  let target = (($lo) + ($hi))/2
  let diff = ($last_diff) + (target - ($last_split))/$gainv
  if ($lo_known + $hi_known) = 2
    if $same_side < 2
      let diff = ($lo_diff) + (target - ($lo))*(($hi_diff) - ($lo_diff))/(($hi) - ($lo))
    end
  end
  let sink_dl = $sinkv - diff/2
  let sink_dl_n = $sinkv + diff/2
  set diffv = "$&diff"
  set dlv = "$&sink_dl"
  set dlnv = "$&sink_dl_n"
  alter @isink[pwl] = [ 0 0 $onv 0 $upv $dlv $offv $dlv $downv 0 ]
  alter @isink_n[pwl] = [ 0 0 $onv 0 $upv $dlnv $offv $dlnv $downv 0 ]

  * uic skips an operating point with gmin stepping. The circuit settles from the .ic state long before
  * sense_start, and the cells keep their values.
  tran 10p $stopv 0 50p uic
  let searched = v(dl) - v(dl_n)
  let centre = (v(dl) + v(dl_n))/2
  let reached = 10
  let centred = 10
  meas tran reached find searched when v(sae)=$levelv rise=1
  meas tran centred find centre when v(sae)=$levelv rise=1

  * One search run in about 1500 of the sign-off stopped with a time step too small under the trapezoidal rule.
  * Such a run is made once more under Gear, and the search goes on with it.
  if reached > 9
    set retried = 1
    option method=gear
    tran 10p $stopv 0 50p uic
    let searched = v(dl) - v(dl_n)
    let centre = (v(dl) + v(dl_n))/2
    let reached = 10
    let centred = 10
    meas tran reached find searched when v(sae)=$levelv rise=1
    meas tran centred find centre when v(sae)=$levelv rise=1
    option method=trap
  end
  let measured = $vddv - centred
  if reached > 9
    set failed = 1
    break
  end
  if measured < 1m
    set failed = 1
    break
  end
  let last = length(v(sa_out)) - 1
  let decision = v(sa_out)[last] - v(sa_out_n)[last]

  * An input within about a millivolt of the offset leaves the latch short of a full swing by the end of the run.
  * Its lean still gives the side, so the search goes on; more than two such runs while the bracket is wider
  * than 2 mV mean an amplifier that does not resolve.
  let bracket = ($hi) - ($lo)
  if abs(decision) < $halfv
    if bracket > 2m
      let slow = $unresolved + 1
      set unresolved = "$&slow"
    end
  end

  * A run whose split falls outside the bracket narrows nothing.
  set reachedv = "$&reached"
  if $runs = 1
    let far = reached - 85m
    set lo = "$&far"
    let far = reached + 85m
    set hi = "$&far"
  else
    if decision > 0
      if reached < ($hi)
        set hi = "$reachedv"
        set hi_diff = "$diffv"
        set hi_known = 1
      end
      set side = 1
    else
      if reached > ($lo)
        set lo = "$reachedv"
        set lo_diff = "$diffv"
        set lo_known = 1
      end
      set side = -1
    end
    if $side = $last_side
      let repeated = $same_side + 1
      set same_side = "$&repeated"
    else
      set same_side = 1
    end
    set last_side = "$side"
  end

  * Secant corrections from this run and the one before
  let slope = (measured + $liftv)/$sinkv
  if slope > 0
    set gainv = "$&slope"
  end
  let sink = $sinkv + ($dropv - measured)/$gainv
  if $runs > 1
    let step = $sinkv - ($last_sink)
    if abs(step) > 1n
      let slope = (measured - ($last_drop))/step
      if slope > 0
        let sink = $sinkv + ($dropv - measured)/slope
      end
    end
    let step = $diffv - ($last_diff)
    if abs(step) > 1n
      let slope = (reached - ($last_split))/step
      if slope > 0
        set gainv = "$&slope"
      end
    end
  end
  set last_sink = "$sinkv"
  set last_drop = "$&measured"
  set last_diff = "$diffv"
  set last_split = "$reachedv"
  set sinkv = "$&sink"
  set commonv = "$&centred"
  let bracket = ($hi) - ($lo)
end

* FIGURES
* offset_mv is the dl - dl_n at sae_level at which the amplifier flips. A stored 1 reads right while its split
* exceeds the offset, a stored 0 while its split exceeds minus the offset, so both margins are positive when the
* read is safe.
if $failed = 1
  echo "error: an offset-search run did not reach sae_level or did not discharge the data lines"
else
  if $unresolved > 2
    echo "error: the sense amplifier did not resolve in the offset search"
  else
    if ($lo_known + $hi_known) < 2
      echo "error: the offset lies outside the search range"
    else
      let bracket = ($hi) - ($lo)
      if bracket > 0.2m
        echo "error: the offset search did not close its bracket in 14 runs"
      else
        let offset_mv = 1000*(($lo) + ($hi))/2
        let margin_mv = $splitone - offset_mv
        let margin_zero_mv = $splitzero + offset_mv
        let split_one_mv = $splitone
        let split_zero_mv = $splitzero
        let search_runs = $runs
        let search_retried = $retried
        let read_common_mv = 1000*$readcommonv
        let search_common_mv = 1000*$commonv
        print split_one_mv split_zero_mv offset_mv margin_mv margin_zero_mv
        print search_runs search_retried read_common_mv search_common_mv
      end
    end
  end
end
.endc

.end
