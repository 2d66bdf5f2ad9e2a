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
* fewer iterations but stopped two of the eleven runs with a time step too small at the inner node of the o21ai
* that makes pre_n. With rshunt=1e9 as well it ran those two to the end but stopped tt draw 2 at the same node.
* trtol, the check's safety factor (7 by default), is 30 here and only here: this deck judges bits and outputs
* that move, not timing, and the timing decks keep 7. The 1 fC floor stays, so the charge error allowed a step on a
* cell is trtol x reltol x chgtol, 0.03 fC, against 0.007 fC at trtol 7 and 0.07 fC at the default chgtol. It halves
* the Newton iterations. On the first 300 ns of ff_hot draw 2 every cell crossed mid-rail as often as at trtol 7 and
* its largest excursion from its rail moved by at most 9 mV. At trtol 30 alone three of eleven runs stopped within
* 560 ns; where it was watched for (tt draw 2) the Newton iterates had turned to NaN. The named node is only the
* first node of sram_ctrl in ngspice's numbering. cshunt=1e-17 (0.01 fF from each of the 1288 nodes to ground)
* carried those three, and the trapezoidal stop of sf_cold draw 1, past their stop points, and moved the read
* bench's access by 0.1%.
.option method=gear reltol=1e-3 chgtol=1e-15 trtol=30 klu rshunt=1e12 cshunt=1e-17
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.tran 0.5n {t_stop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata checkerboard.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
