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
* A delay gate stands for the flip-flop that takes each output. Its input takes 1.50 fF in the typical Liberty against
* 1.55 fF on the D pin of sg13g2_dfrbp_1, with 8 transistors in place of 34.
xload0 load_x0 dout0 vbench 0 sg13g2_dlygate4sd3_1
xload1 load_x1 dout1 vbench 0 sg13g2_dlygate4sd3_1
xload2 load_x2 dout2 vbench 0 sg13g2_dlygate4sd3_1
xload3 load_x3 dout3 vbench 0 sg13g2_dlygate4sd3_1
xload4 load_x4 dout4 vbench 0 sg13g2_dlygate4sd3_1
xload5 load_x5 dout5 vbench 0 sg13g2_dlygate4sd3_1
xload6 load_x6 dout6 vbench 0 sg13g2_dlygate4sd3_1
xload7 load_x7 dout7 vbench 0 sg13g2_dlygate4sd3_1
xwire0 dout0 0 cparasitic c=5f
xwire1 dout1 0 cparasitic c=5f
xwire2 dout2 0 cparasitic c=5f
xwire3 dout3 0 cparasitic c=5f
xwire4 dout4 0 cparasitic c=5f
xwire5 dout5 0 cparasitic c=5f
xwire6 dout6 0 cparasitic c=5f
xwire7 dout7 0 cparasitic c=5f
