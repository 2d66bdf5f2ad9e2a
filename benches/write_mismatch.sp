sram32x8 writes of both values into every drawn cell of rows 0 to 14, a drawn core in each of the eight slices
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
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
.include ../circuits/delay_chain.sp
.include ../generator/wl_driver.sp
.include ../generator/precharge_driver.sp
.include ../generator/write_driver.sp

* SUPPLIES
vsup_array vdda 0 {vdd}
vsup_periphery vdd 0 {vdd}
vsup_ctrl vddc 0 {vdd}
vsup_bench vbench 0 {vdd}

* WRITE PATH
* The macro's controller, decoder and row drivers, with sram_core as every slice, so that we_en carries eight drawn
* write drivers and every written cell is a drawn one. Each core's precharge driver drives its own pre_n, loaded as
* the macro's, so pre_ctl carries eight driver inputs where the macro has one.
.include ../circuits/sram32x8_drawn_slices_flat.sp
.include stimulus/write_mismatch_stimulus.sp
.include stimulus/drawn_start.sp
.include stimulus/drawn_save.sp

* The write bench's tolerances under the trapezoidal rule, which takes about a quarter less CPU than Gear. On the
* controller before we_en's kept buffer it stopped a draw with a time step too small in sram_ctrl; on the present one
* the sign-off's thirteen draws ran to the end with every cell written, their slowest writes within 5 ps of Gear's
* (design notes, Sign-off cost, Step windows on the reads alone). Gear at trtol 30 with the checkerboard's step windows
* flipped deselected cells whose bitline a write held at 0 V.
.option method=trap reltol=1e-3 chgtol=1e-15 klu rshunt=1e12
.save v(clk) v(we_en) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12)
.save v(wl13) v(wl14)
.tran 0.5n {t_stop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata write_mismatch.txt all
.endc
.end
