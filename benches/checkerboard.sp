sram32x8 checkerboard and its inverse, written ascending and read so that dout moves on every read
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include fixture.sp
.include stimulus/checkerboard_stimulus.sp
.include stimulus/array_zero.sp

* chgtol is cut from the default 10 fC to 1 fC, about the charge on a bitcell node, so that the truncation-error
* check limits the step on the cells. At 10 fC a deselected cell flipped within one accepted step in a mismatch
* draw, so a looser value can bring the false flip back. Trapezoidal integration at the same chgtol took a third
* fewer iterations but stopped two of the eleven runs with a time step too small, naming the inner node of the
* o21ai that makes pre_n. With rshunt=1e9 as well it ran those two to the end but stopped tt draw 2 the same way.
* ngspice names the first failing node in its numbering, and that node is the first of sram_ctrl, so the stops lie
* in sram_ctrl or a block numbered after it; where watched, the Newton iterates had turned to NaN. trtol 30 at the
* same chgtol halved the iterations but stopped three of eleven runs, and with cshunt=1e-17 still one. Every stop
* came as sae rose in a read, the sense amplifiers going into regeneration with steps of about 50 ps. So trtol is 30
* here with step windows: a source on its own node puts a breakpoint every 0.1 ns after the rising edge of each read,
* from 0.2 ns before the earliest to 0.6 ns after the latest sae of the read bench over the five corners
* (benches/sae_times.csv), and ngspice restarts its step small at each one. A write fires no sae (it stays below
* 16 mV), so its cycle has no window: over the first sixteen writes at tt the windows had cost 29% more Newton
* iterations. On the Yosys controller the stops came 0.85 to 1.8 ns after the edge, inside that controller's window
* of 0.7 to 2.0 ns.
* That takes 40% fewer Newton iterations than trtol 7 and ran all eleven runs to the end outside CI. trtol 30 is for this deck only,
* which judges bits and outputs that move: the charge error it allows a step on a cell is trtol x reltol x chgtol,
* 0.03 fC, against 0.007 fC at trtol 7 and 0.07 fC at the default chgtol, and over 300 ns of ff_hot draw 2 every
* cell crossed mid-rail as often as at trtol 7, its largest excursion from its rail within 9 mV. The timing decks
* keep trtol 7. On the Yosys controller ten further draws with another seed (11), two at each corner, also ran to
* the end with every bit right outside CI: no stop in 21 runs. On the routed controller with windows of 0.8 to 2.6 ns,
* twelve runs outside CI with seeds 12 and 13 over the five corners (six of them with a larger sae driver) ran to the
* end with every bit right: no stop in 12 runs, before the sign-off's eleven. With the wordline ended at sense, eight
* runs outside CI with seed 14 (nominal and draw 1 at ss_cold, ff_hot, sf_cold and fs_hot) and the sign-off's eleven
* ran to the end with every bit right: no stop in 19 runs. The tail was 0.5 ns until a draw's sae at ss_cold came
* 24 ps after the read bench's; the windows stayed 0.8 to 2.6 ns. With we_en's kept buffer and the clock tree held
* to sg13g2_buf_2 and sg13g2_buf_4 the latest sae at ss_cold is 1.997 ns, and the windows are still 0.8 to 2.6 ns.
* Windows of each supply's own corners (0.8 to 1.7 ns at 1.32 V, 1.1 to 2.0 ns at 1.2 V, 1.4 to 2.6 ns at 1.08 V)
* stopped tt draw 2 at 491.368 ns, inside its window as sae rose, so every supply keeps the window of all five. With
* windows after the reads alone, the sign-off's eleven draws and six runs with seed 15 (nominal and two draws at
* ss_cold and fs_hot) ran to the end outside CI with every bit right: no stop in 17 runs.
.option method=gear reltol=1e-3 chgtol=1e-15 trtol=30 klu rshunt=1e12
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(wl_en) v(a1) v(a2) v(a3) v(a4) v(sae)
.tran 0.5n {t_stop}

.include stimulus/checkerboard_steps.sp
.control
run
set wr_singlescale
set wr_vecnames
wrdata checkerboard.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(wl_en) v(a1) v(a2) v(a3) v(a4) v(sae)
.endc
.end
