# Design notes

Each design failure met while building the macro, with its cause and fix, and each recorded attempt at a missed limit.
Figures name their run. All of them come from the schematic (no layout is drawn yet).

## Controller and timing

- **Write strobe ahead of the column select.** The first controller delayed we_en by one sg13g2_dlygate4sd2_1 after
  clk_word. The write bench at tt measured write_data_settled_ns = -0.071 ns, because the complementary mux gate
  (cs0_n) falls one stage later than cs0. Fix: the write delay is a sg13g2_dlygate4sd3_1. The same bench then gave
  +0.102 ns and a write time of 0.36 ns (wordline 50% to storage-node crossing).
- **sense_start arrived early.** wl_en and sense_start come from identical sg13g2_buf_4 cells, but wl_en carried ten
  gate inputs and sense_start one, so sense_start led by 23 ps at tt and 33 ps at ss_cold. Fix: the predecoder
  puts idle copies of the eight NAND3 and two col_select NAND2 inputs on sense_start. The skew is about 2 ps.
- **Dummy NAND3 and sae.** The architecture takes sense_start from the dummy NAND3 and lets sae end the wordline
  while sae stays high until clk falls. Both cannot hold if the dummy NAND3 is driven by wl_en, because wl_en falls
  at sae. We give the controller two strobes of equal timing: wl_en, which a flip-flop clocked by sae ends, and
  sense_start, which lasts until clk falls. The dummy NAND3 is driven by sense_start and starts the delay chain, so
  the sense timing still starts where the wordline path starts.

## Bitcell and column

- **Sizes not taken.** Writing device sizes through parameters (`w={wpre}u`) gave the same precharge time for 0.15,
  0.3 and 1 um, so the sizes were not applied. Fix: the committed netlists use literal sizes.
- **Planted slip too close to the limit.** The first cell (pull-down 0.3 um, access 0.15/0.25 um) met the read noise
  margin easily, but with the pull-down and access widths swapped it still gave 88 mV (10 seeds, fs_hot). The
  pull-down went to 0.4 um and the access length to 0.18 um. The margin is now 166.8 mV at fs_hot (30 seeds) and the
  swapped cell gives 44 mV.
- **Read current.** About 20 uA at ss_cold is not reachable at minimum width without more leakage. Narrow devices
  carry more current per um than the 1 um table shows, and longer devices have a lower threshold and leak about five
  times more at L 0.25 um. L 0.18 um gives 29 uA and 1.54 nA of cell leakage at ff_hot.

## Decoder and drivers

- **Delay sweep cut short.** A 0.5 um NAND3 into 100 fF at ss_cold had not finished its edge within a 3 ns
  half-period, so its measure failed. The sweep stimulus now has 6 ns half-periods.
- **No legal finger count.** The wl_driver first stage at 0.60 um carried 0.31 mA at ff_hot, more than one contact
  takes (0.3 mA), and fingers below 0.5 um are not allowed. The generator now widens a device in 0.1 um steps until
  its contacts carry the peak.
- **Decoder too slow.** With 1.0 um NAND3s the path from wl_en to the wordline took 291 ps at tt and 478 ps at
  ss_cold. With 1.5 um NAND3s and the wl_driver sized for 21.9 fF it takes 248 and 402 ps.

## Sense path

- **Splits far too large.** The first delay chain (delay stages at L 0.5 um) let the split grow to 660 mV. The delay
  stages went to L 0.13 um and the last stage was made stronger.
- **Slow sae edge.** At ss_cold the sae edge took about 250 ps and the latch slowed. The chain's last two stages are
  2/1 um and 10/4 um.
- **sae ahead of the split in the macro.** With the delay stages at L 0.13 um the sense bench put sae 18 to 51 ps
  after the 110 mV point, but the read bench on the whole macro measured split_ready_ns = -0.026 ns at tt. The
  delay stages went to L 0.2 um (ss_cold +6 ps, the thinnest corner) and then to L 0.25 um, which gave +84 ps at tt
  and +50 ps at ss_cold. The split at sae is now about 370 mV at tt (sense bench, 4 samples), and the read energy
  at tt 2.36 pJ.
- **Offset search undecided.** With no mismatch at ss_cold the search first gave +90 mV, because the amplifier had
  not resolved when each search run stopped. Each run now lasts until sae plus 1 ns and decides on
  sa_out - sa_out_n. A step that landed exactly on zero never resolved, so the bracket is shifted by 0.3 mV.
- **Sense run time.** A run took over 70 s. The cost was per time point, so the search uses a 50 ps step limit,
  `alter` in place of a reload (which keeps the sample's mismatch), `uic` and reltol 3e-4. On one seed that gave the
  same offset as reltol 1e-4, while 1e-3 moved it by 0.4 mV.
- **Column select under-sized.** col_select was sized for 16 mux gates of 0.5 um, but the mux uses 1.0 um devices,
  so each line carried about 44 fF against 25 fF. Its last stages went from 1.5/3.0 um to 2.5/5.0 um. The column
  select lines also had their 40 um of wire counted twice (in col_select and in the top netlist); the top no longer
  adds it.
- **Write strobe margin at ss_cold.** With one sg13g2_dlygate4sd3_1 behind clk_word the write bench gave
  write_data_settled_ns = +0.011 ns at ss_cold. A sg13g2_dlygate4sd1_1 was added, which gave +0.235 ns at ss_cold
  and +0.219 ns at tt. The write time grew to 0.64 ns at ss_cold, against 2.0 ns.

## Benches

- **First read after reset.** The sequence check first demanded that every read move every output bit. The first
  read of the read bench (0xA5 after reset) cannot, so the check now applies from the second read on. Address 30's
  bit 0 is still timed in both directions.
- **Standby current rang.** With the trapezoidal method the supply currents rang by about 4.7 uA from step to step,
  against a settled current of a few nA. The standby and energy decks use Gear integration.
- **A measure repeated the run.** A deck with `.meas` lines and a `.control` block that calls `run` was simulated
  twice by ngspice in batch mode, and the second pass reported the `param` measures as failed. The standby figures
  are now computed in benches/macro.py from the waveforms, and no deck mixes the two.

- **Timestep too small in mismatch draws.** Some mismatch draws of the checkerboard stop with "timestep too small"
  at one node, the inner node of the two series PMOS (clk and clk_late) of the o21ai cell that makes pre_n in
  sram_ctrl. That node floats while clk is high. The draws ff_hot sample 1 (at 580.8 ns), ff_hot sample 2 (1100.9 ns)
  and ss_cold sample 1 (1101.8 ns) stop in this way, most of them just as clk_late rises. The nominal runs and the
  other draws finish. We reran ff_hot sample 1 (and tt sample 2, which stopped at 411 ns with an earlier setting):
  - trapezoidal integration, reltol 1e-3, KLU: stops (tt sample 1 at 735 ns in the first full run);
  - Gear integration, reltol 1e-3, KLU: stops at 580.843 ns;
  - Gear with gmin 1e-11: stops (tt sample 2 at 441 ns);
  - Gear with the default sparse solver in place of KLU: stops at 580.843 ns;
  - Gear with a 1 Tohm shunt on every node (rshunt 1e12): stops at 580.843 ns, although it carried tt sample 2
    through the whole run;
  - the o21ai inputs exchanged (clk_late on the supply-side PMOS): stops at 450.8 ns;
  - Gear, reltol 1e-4, KLU, rshunt 1e12: stopped by hand after 46 minutes with no error, so not concluded.
  Every setting stops at the same instant in the same draw, so the cause lies in the device evaluation at that bias,
  not in the time step. The function and dout_hold rows stay open until the pre_n gate is rebuilt without a series
  stack of two overlapping clocks, or the failing draws are otherwise carried through. The whole-macro decks keep
  Gear, reltol 1e-3, KLU and rshunt 1e12. The shunt adds about 1.2 pA a node at vdd, so the standby deck, a single
  write, is left without it.

## Simulation time

The whole macro holds about 3,000 PSP devices and 11,000 equations. An operating point with the .ic of every cell
costs about 230 Newton iterations. The read bench (9 cycles, 90 ns) took 135 s at tt with one thread, while other
runs shared the machine. Its accounting showed that device evaluation takes almost all of the time: about 25 ms per
Newton iteration and about 6 iterations per accepted time point, with 70 to 80 points per clock cycle. Saved nodes
are already limited to those measured. We tried, on 40 ns of the read bench:

| setting | points | iterations | seconds |
|---|---|---|---|
| Gear, reltol 1e-4, sparse solver, 0.1 ns step limit | 1165 per 90 ns | | 122 per 90 ns |
| trapezoidal, reltol 1e-3, KLU, 0.5 ns step | 293 | 1721 | 58 |
| same, trtol 20 | 208 | 1624 | 58 |
| reltol 2e-3, trtol 10 | 119 | 4214 | 61 |
| reltol 1e-3, abstol 1e-10, vntol 1e-5 | 293 | 1711 | 54 |

The KLU solver halved the time against the default sparse solver, and reltol 1e-3 halved the points against 1e-4.
Looser settings cut points but not iterations. The benches use the trapezoidal method, reltol 1e-3 and KLU (Gear
for the standby and energy decks). Later the read, write, checkerboard and energy decks moved to Gear with a node
shunt. Extrapolated from the read bench, the checkerboard (129 cycles) would take about 30 minutes at one corner. In the full sign-off run it took 29
minutes at tt and up to 34 minutes elsewhere, with 8 runs sharing the machine. That is twice the 15 minutes we allow
a corner run and three times the architecture's estimate, and it makes the whole sign-off run last 65 minutes. We
found no setting that cuts the Newton iterations. About 940 of the devices are kit cells: 600 in sram_ctrl, 68 in the
17 input buffers and 272 in the 8 output-load flip-flops, against 1,536 in the array.
