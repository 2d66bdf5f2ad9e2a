sram32x8 model comparison: transistor read of address 30 on the whole macro
.include header.spice
.include cells.spice
.include ../../circuits/slice.sp
.include macro_stimulus.sp
.include macro_state.sp

* Settings of the whole-macro read bench. chgtol is cut to about the charge on a bitcell node, so that the
* truncation-error check limits the step on the cells.
.option method=gear reltol=1e-3 chgtol=1e-15 klu rshunt=1e12

* SUPPLIES
vsup_array vdda 0 {vdd}
vsup_periphery vdd 0 {vdd}
vsup_ctrl vddc 0 {vdd}
vsup_bench vbench 0 {vdd}

* MACRO
.include ../../circuits/sram32x8_flat.sp

* OUTPUT LOADS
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

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.tran 0.5n {t_stop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata macro_read.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
