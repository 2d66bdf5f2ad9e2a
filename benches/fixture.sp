* Macro under test, its supplies and its output loads

.include ../circuits/slice.sp
.include ../circuits/sram_core.sp
.include ../circuits/sram_ctrl.sp
.include ../circuits/bitcell.sp
.include ../circuits/column.sp
.include ../circuits/column_wires.sp
.include ../circuits/predecoder.sp
.include ../circuits/dec_final.sp
.include ../circuits/col_select.sp
.include ../circuits/colmux.sp
.include ../circuits/sense_amp.sp
.include ../circuits/dout_latch.sp
.include ../circuits/delay_chain.sp
.include ../generator/wl_driver.sp
.include ../generator/precharge_driver.sp
.include ../generator/write_driver.sp

* SUPPLIES
* Array, periphery and control logic have their own sources so that each current can be read.
vsup_array vdda 0 {vdd}
vsup_periphery vdd 0 {vdd}
vsup_ctrl vddc 0 {vdd}
vsup_bench vbench 0 {vdd}

* MACRO
* The top's blocks stand at deck level, so that signoff can rename the paths into an extracted core.
.include ../circuits/sram32x8_flat.sp

* OUTPUT LOADS
xload0 load_q0 load_qn0 0 dout0 vbench vbench 0 sg13g2_dfrbp_1
xload1 load_q1 load_qn1 0 dout1 vbench vbench 0 sg13g2_dfrbp_1
xload2 load_q2 load_qn2 0 dout2 vbench vbench 0 sg13g2_dfrbp_1
xload3 load_q3 load_qn3 0 dout3 vbench vbench 0 sg13g2_dfrbp_1
xload4 load_q4 load_qn4 0 dout4 vbench vbench 0 sg13g2_dfrbp_1
xload5 load_q5 load_qn5 0 dout5 vbench vbench 0 sg13g2_dfrbp_1
xload6 load_q6 load_qn6 0 dout6 vbench vbench 0 sg13g2_dfrbp_1
xload7 load_q7 load_qn7 0 dout7 vbench vbench 0 sg13g2_dfrbp_1
xwire0 dout0 0 cparasitic c=5f
xwire1 dout1 0 cparasitic c=5f
xwire2 dout2 0 cparasitic c=5f
xwire3 dout3 0 cparasitic c=5f
xwire4 dout4 0 cparasitic c=5f
xwire5 dout5 0 cparasitic c=5f
xwire6 dout6 0 cparasitic c=5f
xwire7 dout7 0 cparasitic c=5f
