sram32x8 model parameters: sram_ctrl strobe delays with the loads of the macro
.include header.spice
.include cells.spice

.param ramp=50p
.csparam vsupply={vdd}
.option method=gear reltol=1e-4 klu

* SUPPLIES
vsup vdd 0 {vdd}

* STIMULUS
* Write 0xA5 to address 30, then read address 1, so that every address bit and din0 moves both ways.
* The inputs change 2 ns before each rising clock edge. sae stands in for the delay chain 1 ns into the read.
vrst s_rst_n 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
vclk s_clk 0 pwl(0 0 4n 0 {4n+ramp} {vdd} 9n {vdd} {9n+ramp} 0 14n 0 {14n+ramp} {vdd} 19n {vdd} {19n+ramp} 0)
ven s_en 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
vwe s_we 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 9n {vdd} {9n+ramp} 0)
vlow s_addr0 0 pwl(0 0 9n 0 {9n+ramp} {vdd})
vhigh s_high 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 9n {vdd} {9n+ramp} 0)
vdata s_data 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
vzero s_zero 0 0
vsae s_sae 0 pwl(0 0 15n 0 {15n+ramp} {vdd} 19.3n {vdd} {19.3n+ramp} 0)

xb_rst rst_n s_rst_n vdd 0 sg13g2_buf_2
xb_clk clk s_clk vdd 0 sg13g2_buf_2
xb_en en s_en vdd 0 sg13g2_buf_2
xb_we we s_we vdd 0 sg13g2_buf_2
xb_a0 addr0 s_addr0 vdd 0 sg13g2_buf_2
xb_a1 addr1 s_high vdd 0 sg13g2_buf_2
xb_a2 addr2 s_high vdd 0 sg13g2_buf_2
xb_a3 addr3 s_high vdd 0 sg13g2_buf_2
xb_a4 addr4 s_high vdd 0 sg13g2_buf_2
xb_d0 din0 s_data vdd 0 sg13g2_buf_2
xb_d1 din1 s_zero vdd 0 sg13g2_buf_2
xb_d2 din2 s_data vdd 0 sg13g2_buf_2
xb_d3 din3 s_zero vdd 0 sg13g2_buf_2
xb_d4 din4 s_zero vdd 0 sg13g2_buf_2
xb_d5 din5 s_data vdd 0 sg13g2_buf_2
xb_d6 din6 s_zero vdd 0 sg13g2_buf_2
xb_d7 din7 s_data vdd 0 sg13g2_buf_2
xb_sae sae s_sae vdd 0 sg13g2_buf_4

* CONTROLLER
xctrl clk rst_n en we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 sae
+ a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 wl_en pre_ctl we_en sense_start vdd 0 sram_ctrl

* LOADS
* The blocks that each strobe drives in the macro, with the top's wire estimates. The write drivers pull on
* data lines tied to the supply. stop_n is held high: this block has no delay chain, and stop_n only falls
* after sae.
xpre a1 a2 a3 a4 wl_en sense_start vdd pl_n0 pl_n1 pl_n2 pl_n3 ph_n0 ph_n1 ph_n2 ph_n3 sense_track_n vdd 0 predecoder
xcsel wl_en vdd a0 cs0 cs0_n cs1 cs1_n vdd 0 col_select
xprd pre_ctl pre_n vdd 0 precharge_driver
xw_pre_load pre_n 0 cparasitic c=64.5f
xwd0 we_en d0 vdd vdd vdd 0 write_driver
xwd1 we_en d1 vdd vdd vdd 0 write_driver
xwd2 we_en d2 vdd vdd vdd 0 write_driver
xwd3 we_en d3 vdd vdd vdd 0 write_driver
xwd4 we_en d4 vdd vdd vdd 0 write_driver
xwd5 we_en d5 vdd vdd vdd 0 write_driver
xwd6 we_en d6 vdd vdd vdd 0 write_driver
xwd7 we_en d7 vdd vdd vdd 0 write_driver
* Each write driver's own wiring, as in the slice, and we_en's run across the slices
xcwe0 we_en 0 cparasitic c=5.86f
xcd0 d0 0 cparasitic c=4.73f
xcwd0 we_en d0 cparasitic c=3.61f
xcwe1 we_en 0 cparasitic c=5.86f
xcd1 d1 0 cparasitic c=4.73f
xcwd1 we_en d1 cparasitic c=3.61f
xcwe2 we_en 0 cparasitic c=5.86f
xcd2 d2 0 cparasitic c=4.73f
xcwd2 we_en d2 cparasitic c=3.61f
xcwe3 we_en 0 cparasitic c=5.86f
xcd3 d3 0 cparasitic c=4.73f
xcwd3 we_en d3 cparasitic c=3.61f
xcwe4 we_en 0 cparasitic c=5.86f
xcd4 d4 0 cparasitic c=4.73f
xcwd4 we_en d4 cparasitic c=3.61f
xcwe5 we_en 0 cparasitic c=5.86f
xcd5 d5 0 cparasitic c=4.73f
xcwd5 we_en d5 cparasitic c=3.61f
xcwe6 we_en 0 cparasitic c=5.86f
xcd6 d6 0 cparasitic c=4.73f
xcwd6 we_en d6 cparasitic c=3.61f
xcwe7 we_en 0 cparasitic c=5.86f
xcd7 d7 0 cparasitic c=4.73f
xcwd7 we_en d7 cparasitic c=3.61f
xw_we_en we_en 0 cparasitic c=20f
xw_wl_en wl_en 0 cparasitic c=6f
xw_sense_start sense_start 0 cparasitic c=2f
xw_sae sae 0 cparasitic c=20f
xw_a0 a0 0 cparasitic c=4f
xw_a1 a1 0 cparasitic c=4f
xw_a2 a2 0 cparasitic c=4f
xw_a3 a3 0 cparasitic c=4f
xw_a4 a4 0 cparasitic c=4f
xw_d0 d0 0 cparasitic c=4f
xw_d1 d1 0 cparasitic c=4f
xw_d2 d2 0 cparasitic c=4f
xw_d3 d3 0 cparasitic c=4f
xw_d4 d4 0 cparasitic c=4f
xw_d5 d5 0 cparasitic c=4f
xw_d6 d6 0 cparasitic c=4f
xw_d7 d7 0 cparasitic c=4f

.control
save v(clk) v(sae) v(a0) v(a1) v(a2) v(a3) v(a4) v(d0) v(wl_en) v(pre_ctl) v(we_en) v(sense_start)
save v(xctrl.clk_word) v(xctrl.clk_write_1) v(xctrl.clk_late_1) v(xctrl.clk_late_2) v(xctrl.clk_late)
tran 5p 23n
let half = vsupply/2

* SEQUENCER CELLS
meas tran word_rise trig v(clk) val=$&half rise=1 targ v(xctrl.clk_word) val=$&half rise=1
meas tran word_fall trig v(clk) val=$&half fall=1 targ v(xctrl.clk_word) val=$&half fall=1
meas tran write_1_rise trig v(xctrl.clk_word) val=$&half rise=1 targ v(xctrl.clk_write_1) val=$&half rise=1
meas tran write_1_fall trig v(xctrl.clk_word) val=$&half fall=1 targ v(xctrl.clk_write_1) val=$&half fall=1
meas tran write_2_rise trig v(xctrl.clk_write_1) val=$&half rise=1 targ v(we_en) val=$&half rise=1
meas tran write_2_fall trig v(xctrl.clk_write_1) val=$&half fall=1 targ v(we_en) val=$&half fall=1
meas tran late_1_rise trig v(clk) val=$&half rise=1 targ v(xctrl.clk_late_1) val=$&half rise=1
meas tran late_1_fall trig v(clk) val=$&half fall=1 targ v(xctrl.clk_late_1) val=$&half fall=1
meas tran late_2_rise trig v(xctrl.clk_late_1) val=$&half rise=1 targ v(xctrl.clk_late_2) val=$&half rise=1
meas tran late_2_fall trig v(xctrl.clk_late_1) val=$&half fall=1 targ v(xctrl.clk_late_2) val=$&half fall=1
meas tran late_3_rise trig v(xctrl.clk_late_2) val=$&half rise=1 targ v(xctrl.clk_late) val=$&half rise=1
meas tran late_3_fall trig v(xctrl.clk_late_2) val=$&half fall=1 targ v(xctrl.clk_late) val=$&half fall=1

* STROBES
meas tran wl_en_rise_write trig v(xctrl.clk_word) val=$&half rise=1 targ v(wl_en) val=$&half rise=1
meas tran wl_en_rise_read trig v(xctrl.clk_word) val=$&half rise=2 targ v(wl_en) val=$&half rise=2
meas tran wl_en_fall_write trig v(xctrl.clk_word) val=$&half fall=1 targ v(wl_en) val=$&half fall=1
meas tran wl_en_fall_read trig v(sae) val=$&half rise=1 targ v(wl_en) val=$&half fall=2
meas tran sense_rise trig v(xctrl.clk_word) val=$&half rise=2 targ v(sense_start) val=$&half rise=1
meas tran sense_fall trig v(xctrl.clk_word) val=$&half fall=2 targ v(sense_start) val=$&half fall=1
meas tran pre_rise_idle trig v(clk) val=$&half rise=1 targ v(pre_ctl) val=$&half rise=1
meas tran pre_rise_busy trig v(clk) val=$&half rise=2 targ v(pre_ctl) val=$&half rise=2
meas tran pre_fall_write trig v(xctrl.clk_late) val=$&half fall=1 targ v(pre_ctl) val=$&half fall=1
meas tran pre_fall_read trig v(xctrl.clk_late) val=$&half fall=2 targ v(pre_ctl) val=$&half fall=2

* REGISTERS
meas tran a0_rise trig v(clk) val=$&half rise=2 targ v(a0) val=$&half rise=1
meas tran a1_rise trig v(clk) val=$&half rise=1 targ v(a1) val=$&half rise=1
meas tran a2_rise trig v(clk) val=$&half rise=1 targ v(a2) val=$&half rise=1
meas tran a3_rise trig v(clk) val=$&half rise=1 targ v(a3) val=$&half rise=1
meas tran a4_rise trig v(clk) val=$&half rise=1 targ v(a4) val=$&half rise=1
meas tran a1_fall trig v(clk) val=$&half rise=2 targ v(a1) val=$&half fall=1
meas tran a2_fall trig v(clk) val=$&half rise=2 targ v(a2) val=$&half fall=1
meas tran a3_fall trig v(clk) val=$&half rise=2 targ v(a3) val=$&half fall=1
meas tran a4_fall trig v(clk) val=$&half rise=2 targ v(a4) val=$&half fall=1
meas tran d0_rise trig v(clk) val=$&half rise=1 targ v(d0) val=$&half rise=1

* FIGURES IN NS
let word_rise_ns = 1e9*word_rise
let word_fall_ns = 1e9*word_fall
let write_1_rise_ns = 1e9*write_1_rise
let write_1_fall_ns = 1e9*write_1_fall
let write_2_rise_ns = 1e9*write_2_rise
let write_2_fall_ns = 1e9*write_2_fall
let late_1_rise_ns = 1e9*late_1_rise
let late_1_fall_ns = 1e9*late_1_fall
let late_2_rise_ns = 1e9*late_2_rise
let late_2_fall_ns = 1e9*late_2_fall
let late_3_rise_ns = 1e9*late_3_rise
let late_3_fall_ns = 1e9*late_3_fall
let wl_en_rise_write_ns = 1e9*wl_en_rise_write
let wl_en_rise_read_ns = 1e9*wl_en_rise_read
let wl_en_fall_write_ns = 1e9*wl_en_fall_write
let wl_en_fall_read_ns = 1e9*wl_en_fall_read
let sense_rise_ns = 1e9*sense_rise
let sense_fall_ns = 1e9*sense_fall
let pre_rise_idle_ns = 1e9*pre_rise_idle
let pre_rise_busy_ns = 1e9*pre_rise_busy
let pre_fall_write_ns = 1e9*pre_fall_write
let pre_fall_read_ns = 1e9*pre_fall_read
let a0_rise_ns = 1e9*a0_rise
let a1_rise_ns = 1e9*a1_rise
let a2_rise_ns = 1e9*a2_rise
let a3_rise_ns = 1e9*a3_rise
let a4_rise_ns = 1e9*a4_rise
let a1_fall_ns = 1e9*a1_fall
let a2_fall_ns = 1e9*a2_fall
let a3_fall_ns = 1e9*a3_fall
let a4_fall_ns = 1e9*a4_fall
let d0_rise_ns = 1e9*d0_rise
print word_rise_ns word_fall_ns write_1_rise_ns write_1_fall_ns write_2_rise_ns write_2_fall_ns
print late_1_rise_ns late_1_fall_ns late_2_rise_ns late_2_fall_ns late_3_rise_ns late_3_fall_ns
print wl_en_rise_write_ns wl_en_rise_read_ns wl_en_fall_write_ns wl_en_fall_read_ns sense_rise_ns sense_fall_ns
print pre_rise_idle_ns pre_rise_busy_ns pre_fall_write_ns pre_fall_read_ns a0_rise_ns a1_rise_ns
print a2_rise_ns a3_rise_ns a4_rise_ns a1_fall_ns a2_fall_ns a3_fall_ns
print a4_fall_ns d0_rise_ns
.endc

.end
