# Design notes

Each design failure met while building the macro, with its cause and fix, and each recorded attempt at a missed limit.
Figures name their run, and come from the schematic unless they say that the core was extracted from its layout.
Some runs name commits that are not in the history: 5742aba, 362d1e1, 50cce77, 9edc508, 5901eaa, 071f946, e4e7975,
babfbc8, b42db6b, b280862, 00ab72e and 97447af. They were steps of the write-enable change below and of the sense
bench's lumped loads (Sense bench cost, Sixth attempt), made on trees whose commits were not kept; what they held is in
commit c34fa1c, and the runs were made on those trees as the text says. The benches and circuits of commits e4e7975,
b280862, 00ab72e and 97447af are those of commit c34fa1c, except the sense bench, whose loads commit c34fa1c lumps.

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

## Sequencer through OpenROAD

`make flow` (flow/run.sh) takes rtl/sram_ctrl.sv through the stock OpenROAD flow for ihp-sg13g2 on 2 threads, from
Yosys to a routed and filled design, and then times the routed design in OpenSTA with the extracted parasitics
(6_final.spef), one Liberty corner a session with its own SDC edge for sae. benches/flow.py reads the router's log
and the two timing reports and prints the figures. The flow's netlist is results/ihp-sg13g2/sram_ctrl/base/6_final.v
in the run folder. `make routed` runs the flow into build/flow and types that netlist out to SPICE as
circuits/sram_ctrl_routed.sp (synth/to_spice.py --routed), a generated view that the views target rebuilds and
signoff compares. Every transistor bench simulates that routed view. The Yosys netlist, circuits/sram_ctrl.sp,
which synth/sram_ctrl.tcl and synth/to_spice.py write, is still rebuilt and compared, but no bench includes it (see
"The routed controller in the macro" below).

The clock tree has one root, clk. The registers and the two delay gates that start from clk (word_delay and
late_delay_1) are its sinks, so each delay gate takes a leaf of the registers' tree and the strobes start with the
registers' insertion delay. No tree is built on clk_word or on the strobe NAND2, and the repair after the tree may
not touch the tree, the kept cells or the strobe gates between clk_word and the two strobe buffers (flow/keep.tcl).
benches/flow.py fails a run whose clock buffers have another root or whose delay gates sit off a register leaf.

The SDC (flow/sram_ctrl.sdc) holds:

- clk at 10 ns, and sae as the clock of the done register, with a 5% derate early and late on cells and nets.
- The sae edge 0.6 ns after clk in the fast session and 1.4 ns in the slow one. The read bench's stage figures in
  the crossings run on the extracted core (build/crossings/macro) put sae 0.68 ns after clk at ff_cold and 1.53 ns
  at ss_cold_bcs, the earliest at each end. The edge bounds the release of done's reset by clk_word.
- Inputs 2.0 ns (max) and 0.1 ns (min) after clk, driven by sg13g2_buf_2 as in the benches. Outputs 2.0 ns and
  0.0 ns before the edge, into an estimated 30 fF each.
- Data checks (setup) for the order that the controller sets, in the table below. The margin after wl_en is the
  delay of the blocks that follow it, from the write bench on the Yosys netlist at f84898e: the column select
  opens 0.36 ns after wl_en at ss_cold and 0.16 ns at ff_hot, and the wordline and column select fall 0.39 and
  0.16 ns after it. SELECT_CORNER picks 0.4 or 0.2 ns. The flow's own session loads both Liberty corners, so it
  takes 0.2 ns, and each sign-off session takes its own.
- False paths for transitions that the logic never makes. clk_late rises while clk is high, so it never raises
  pre_n. en_q and we_q settle before clk_word (checked), so clk_word and clk_write time both edges of wl_en and
  we_en. done's D is tied high, so sae only lowers wl_en, within the cycle. OpenSTA takes each of these paths as an
  early reference of a data check, or pairs it with the edge of another cycle, when it is left in.

| check | reference edge | settles first | margin |
|---|---|---|---|
| strobe inputs | word_delay/X rising (clk_word) | en_q, we_q and a[4:0] at their registers | 0 |
| address settled | wl_en rising | a[4:1] | 0 |
| precharge off | wl_en rising | pre_n rising | 0 |
| write data settled | we_en rising | d[7:0], and wl_en rising | 0, and 0.4 or 0.2 ns |
| precharge on | late_delay_3/X falling (clk_late) | wl_en falling | 0.4 or 0.2 ns |

| figure | limit | result | worst path |
|---|---|---|---|
| route_violations | 0 | 0 | |
| slack_slow_ns | at least 0 | 0.1423 ns | recovery of done against sae; data checks from 0.234 ns (precharge off), hold 0.2585 ns |
| slack_fast_ns | at least 0 | 0.0708 ns | recovery of done against sae; data checks from 0.083 ns (precharge on), hold 0.1493 ns |

The figures come from `make routed` (flow/run.sh build/flow) at commit f67209f, the flow timed by its own
OpenSTA sessions. The flow took 62 to 89 s of wall time on 2 threads, and the routed block is 1519 um2 of cells at 32%
utilisation. All eight kept cells (the six delay gates and the two sg13g2_buf_4) are in 6_final.v with their own
names and masters, which flow.py checks on every run. Before the clock tree had one root and the SDC its data
checks (f84898e), `signoff sim signoff/sram.toml flow logic --corner tt --out build/flowcheck` gave 0.2454 ns at
slow and 0.1224 ns at fast.

The reset test (benches/logic/reset_tb.sv, run by benches/logic.py in Icarus with the kit's cell models) checks
all 17 output bits on both clock phases for three cycles in each of three phases: reset with known inputs, released
with idle inputs, and reset again with en, we, addr, din and sae unknown. Its first checks come before the first
clock edge, so only the reset can set the registers. The same run gave reset_unknowns = 0. A stand-in with we_en
left floating gives 3 (tests/cases/ctrl_floating_we_en.sv), and the bench with rst_n never asserted gives 30.

### The controller as the flow delivers it

The flow's routed netlist is not the one the transistor benches simulate. Clock-tree synthesis took clk_word and
the strobe NAND2 as clock roots and built trees on them, six buffers between clk and wl_en, and the repair added
output and hold buffers. OpenSTA on the flow's own netlists puts clk to wl_en rising at 0.941 ns against 0.569 ns
on the Yosys netlist at typical (1.491 against 0.890 ns slow, 0.628 against 0.378 ns fast, derate 1.0).

Commits 9951cc2 to b3feef5, which main holds in its history through the merge c51d61b without their changes, mend
this:

- clock_tree_synthesis -clk_nets clk, so clk is the only root and word_delay and late_delay_1 take leaves of the
  registers' tree; the tree, the kept cells and the strobe gates are dont_touch during the repair.
- Data checks in the SDC for en_q, we_q and a against clk_word, and for the order-of-events intervals that the
  controller sets, with false paths for transitions the logic never makes.
- word_delay becomes a sg13g2_dlygate4sd3_1. With the registers and word_delay on one tree, the sg13g2_dlygate4sd2_1
  lost the check of en_q and we_q against clk_word by 0.07 and 0.04 ns at the slow Liberty corner.
- `make routed` types 6_final.v out as circuits/sram_ctrl_routed.sp (86 cells and 878 transistors against 31 and
  600), and two flow runs gave the same SPICE byte for byte.

On that line the flow gave 0 route violations and 0.142 ns of slack at slow and 0.071 ns at fast (both done's
recovery against sae), and OpenSTA put clk to wl_en at 0.881, 1.391 and 0.590 ns (typical, slow, fast, no derate).
The read bench (`signoff sim signoff/sram.toml read`, macro with the extracted core) gave:

| figure | Yosys netlist, f84898e | Yosys netlist with sd3, f67209f | routed netlist, f67209f |
|---|---|---|---|
| access, tt | 1.288 ns | 1.485 ns | 1.571 ns |
| clk to wl_en, tt | 0.499 ns | 0.696 ns | 0.781 ns |
| access, ss_cold | 2.023 ns | | 2.384 ns |
| clk to wl_en, ss_cold | 0.785 ns | | 1.147 ns |

ngspice on the routed netlist thus puts clk to wl_en 0.10 ns below OpenSTA's typical figure and 0.24 ns below its
slow one, whose Liberty corner (1.08 V, 125 C) is hotter than ss_cold. At ff_hot the routed netlist gave 0.602 ns
against OpenSTA's 0.590 ns at fast. The write time at ss_cold went from 0.688 to 0.815 ns, since we_en now passes an
output buffer.

These commits were taken onto main, and the sram_ctrl cell of signoff/sram.toml now
names the routed view, so every transistor bench simulates the controller as the flow delivers it. The checkerboard's
step windows follow the moved sae (see "The routed controller in the macro" below).

### Settings that are not stock

- CORNERS = slow fast, with the kit's slow_1p08V_125C and fast_1p32V_m40C Liberty. The platform carries an older
  revision (0.1.3) of the same files, so every Liberty path points at the kit.
- SYNTH_HDL_FRONTEND = slang, because the RTL is SystemVerilog, as synth/sram_ctrl.tcl reads it.
- CORE_UTILIZATION = 20, since at 30% the core was 52.9 um wide and the platform's TopMetal2 straps did not fit.
- The kept cells are dont_touch from the floorplan on (flow/keep.tcl), so buffer removal and resizing leave them.
- Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a layer adjustment of 0.3 for global routing.
- Clock tree leaves of 8 sinks at most (the kit's fanout limit), without non-default rules and without delay
  buffers in front of the non-register loads of clk.
- SKIP_CTS_REPAIR_TIMING, with the repair run in POST_CTS_TCL once the kept cells, the strobe gates and the clock
  tree are dont_touch.
- clock_tree_synthesis -clk_nets clk, so that clk is the only root.
- HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN of 0.1 ns, and fillers without decap cells.
- SAE_CORNER = slow in the flow's own session, which loads both corners but can hold one sae edge. The path it
  bounds is made of kept cells and clock buffers that repair cannot change, and the fast edge is timed at sign-off.

### Failures met on the way

- **The flow under make -j.** The first `.ci/run` with the routed view in the views target stopped at once: `make -j 4
  views layout` ran flow/run.sh, whose call of the stock flow's make inherited the job server through MAKEFLAGS and
  ran the flow's targets out of order ("No rule to make target ... 2_1_floorplan.sdc"). A plain `make` had passed
  in a fresh clone. Fix: run.sh calls the flow's make with MAKEFLAGS, MFLAGS and MAKELEVEL unset. `make -j 4 routed
  ctrl` in a fresh clone of commit de3931d with that run.sh then typed out the committed routed view byte
  for byte, and the .ci/run of commit 58c11a6 passed its rebuilt check.
- **Kept cells lost their supplies.** global_connect skips dont_touch instances (ODB-0383), so the six delay gates
  and two buffers had no VDD or VSS. Fix: flow/floorplan_pre.tcl connects the supplies before it marks them.
- **Source list erased.** The flow unsets VERILOG_FILES after synthesis, so the floorplan hook could not find the
  RTL. Fix: the hook reads its own variable, KEEP_SOURCES.
- **PDN-0185.** At 30% utilisation the core was too narrow for the TopMetal2 straps. Fix: 20%.
- **ODB-0370 in the clock tree.** clock_tree_synthesis buffers clk in front of word_delay and stopped on its
  dont_touch input. Fix: flow/cts_pre.tcl releases the kept cells for the tree alone, and flow/cts_post.tcl marks
  them again before the repair.
- **ODB-0445 in repair_timing after the tree.** Fix: the tree is built with -apply_ndr none.
- **Delay buffers ahead of the delay gates.** The tree balanced the non-register loads of clk against the registers
  with five buffers, about 0.5 ns at the slow corner, which put pre_n 0.51 ns late there (its falling edge runs
  through the late chain). -delay_buffer_derate 0 left them in place, and -no_insertion_delay removed them, so only
  the latter is kept. pre_n
  then had 0.35 ns of slack at the slow corner, and done's recovery gained 0.46 ns.
- **Clock trees on clk_word and on the strobe NAND2.** clock_tree_synthesis took every net of the clock network with
  two or more sinks as a root: clk_word (write_delay_1, the strobe NAND2 and done's reset) and the NAND2's output
  (the two strobe NOR2). Six sg13g2_buf_2 stood between clk and wl_en, and OpenSTA put clk to wl_en rising at 0.941
  ns at typical against 0.569 ns on the flow's Yosys netlist (1.491 against 0.890 ns slow, 0.628 against 0.378 ns
  fast, derate 1.0). Fix: -clk_nets clk. The delay gates then take leaves of the registers' tree.
- **Registers racing clk_word.** With the registers and word_delay on leaves of one tree, the data check of en_q
  and we_q against clk_word failed by 0.07 and 0.04 ns at the slow corner and by 0.03 and 0.01 ns at the fast one
  (OpenSTA on the f84898e flow result with the checks added): sg13g2_dlygate4sd2_1 is no longer than the
  registers' clock-to-Q. A late we_q pulses sense_start in a write after a read, and a late en_q raises wl_en in an
  idle cycle. Fix: word_delay is a sg13g2_dlygate4sd3_1. The check then has 0.25 ns at slow and 0.11 ns at fast, and
  clk_word comes about 0.2 ns later at typical.
- **Data checks against false references.** The first checks failed by up to 10 ns, because OpenSTA took the en_q
  path into wl_en, the rising clk_late into pre_n and sae through done into wl_en as references, and paired them
  with the edges of other cycles. Fix: the false paths listed above.
- **Repair rebuffering the clock tree.** With the slow corner's 0.4 ns margins in the flow's own session, which
  also holds the fast Liberty, repair_timing saw false violations on wl_en, upsized clkbuf_0_clk to sg13g2_buf_16,
  put a sg13g2_buf_1 in front of three of the four leaves and left word_delay on the only leaf without a register.
  Fix: the tree is dont_touch during the repair, and the flow's session takes the fast margins (SELECT_CORNER).
- **A buffer between the strobe gates.** The repair then put a sg13g2_buf_1 between the strobe NAND2 and the sense
  NOR2 to speed up wl_en. sense_start lagged wl_en, and the read bench on that routed view measured wordline to sae
  0.288 ns at tt and 0.414 ns at ss_cold, against 0.237 and 0.328 ns on the Yosys netlist, and a split of 452 and
  355 mV where the Yosys netlist gives 379 and 293 mV. Fix: flow/keep.tcl walks back from the two strobe buffers to
  the kept cells and registers and keeps the gates and nets on the way.
- **One sae edge for both corners.** With sae at 0.6 ns in every session, done's recovery failed at the slow corner
  by 0.435 ns, and repair in the flow added 8.7% of area without closing it. sae cannot come that early at the slow
  end, since the read bench puts it at 1.53 ns or later there. Fix: each corner takes its own edge. The slow
  corner then has 0.253 ns of recovery slack.

### The routed controller in the macro

`make routed` types the flow's routed netlist out as circuits/sram_ctrl_routed.sp, in the port order of the Yosys
view. Fill cells hold no device and are dropped; every other cell stays, so the view holds 86 cells and 878
transistors against 31 cells and 600 transistors in the Yosys view: the tree (five sg13g2_buf_2 and three dummy
loads), 15 hold gates (sg13g2_dlygate4sd3_1) and 16 input buffers on the inputs, and 15 output buffers (sg13g2_buf_1)
on a, d, pre_n and we_en. The dummy loads' open outputs get nodes of their own.

The flow gives the same netlist on every run. Two runs at 7e94eae side by side (2 threads each) and a third by
`make routed` typed out the same SPICE byte for byte, and so did two runs at f67209f. Only the date line of
6_final.spef differed, and the view does not use the SPEF. No thread count, seed or timestamp had to be pinned.

To measure it, the cell sram_ctrl of signoff/sram.toml was pointed at the routed view (commit 966b9db) and the
benches were run with `signoff sim signoff/sram.toml BENCH --corner CORNER --out build/runs/NAME`. Every run
simulates sram_core extracted from its layout and the rest of the macro from its schematic. The Yosys column at
f84898e is the unchanged design (sg13g2_dlygate4sd2_1 as word_delay); the middle column is the Yosys view with
sg13g2_dlygate4sd3_1, run at f67209f with the cell on circuits/sram_ctrl.sp.

| figure | Yosys, f84898e | Yosys, f67209f | routed, f67209f | Yosys, f84898e | routed, f67209f |
|---|---|---|---|---|---|
| corner | tt | tt | tt | ss_cold | ss_cold |
| read access | 1.288 ns | 1.485 ns | 1.571 ns | 2.023 ns | 2.384 ns |
| clk to wl_en | 0.499 ns | 0.696 ns | 0.781 ns | 0.785 ns | 1.147 ns |
| wl_en to wordline | 0.250 ns | 0.250 ns | 0.251 ns | 0.409 ns | 0.408 ns |
| wordline to sae | 0.237 ns | 0.237 ns | 0.237 ns | 0.328 ns | 0.331 ns |
| sae to dout | 0.300 ns | 0.300 ns | 0.300 ns | 0.495 ns | 0.492 ns |
| split at sae, address 30, stored 1 and 0 | 379.2, 349.0 mV | 377.6, 346.0 mV | 378.6, 346.8 mV | 292.6, 264.2 mV | 293.8, 264.6 mV |
| precharge off | 0.270 ns | 0.463 ns | 0.381 ns | 0.432 ns | 0.523 ns |
| address settled | 0.243 ns | 0.436 ns | 0.355 ns | 0.375 ns | 0.467 ns |
| precharge on | 0.695 ns | 0.506 ns | 0.575 ns | 0.874 ns | 0.751 ns |
| split ready | 0.123 ns | 0.126 ns | 0.127 ns | 0.127 ns | 0.135 ns |

The read runs are read_tt_routed2, read_ss_cold_routed2 and read_ff_hot_routed2 (access 1.176 ns at ff_hot), and
read_tt_yosys_sd3 for the middle column. The tt run at f84898e is the baseline read of that commit made outside
this worktree. The write bench at ss_cold gave a
write time of 0.688 ns on the Yosys view at f84898e and 0.815 ns on the routed view at f67209f, with write data
settled 0.225 and 0.370 ns, precharge off 0.432 and 0.523 ns and precharge on 0.875 and 0.750 ns. we_en reaches the
write drivers through an output buffer (sg13g2_buf_1) in the routed view, so it rises later after the wordline.

clk to wl_en rising, ngspice on the routed view against OpenSTA on the same routed design with the project's SDC and
no derate (flow/wl_en_delay.tcl, one Liberty corner a session, at f67209f):

| | typical | slow | fast |
|---|---|---|---|
| OpenSTA, Liberty (1.20 V 25 C, 1.08 V 125 C, 1.32 V -40 C) | 0.881 ns | 1.391 ns | 0.590 ns |
| ngspice, read bench (tt, ss_cold at 1.08 V 0 C, ff_hot at 1.32 V 70 C) | 0.781 ns | 1.147 ns | 0.602 ns |

ngspice times clk at the macro's pin, after the bench's sg13g2_buf_2, and the Liberty corners do not sit at the
macro's temperatures, so the columns compare like with like only roughly. On the f84898e netlists OpenSTA gave
0.569 ns (Yosys) against 0.941 ns (routed) at typical. Of the 0.282 ns that the routed view adds at tt in ngspice,
0.197 ns is the longer word_delay and 0.085 ns the tree and the buffers.

The routed view is what every transistor bench simulates now. The read bench at the five corners on commit 76571e8
(`signoff sim signoff/sram.toml read --corner CORNER` at each corner, core extracted; `make sae-times` runs the same)
gave:

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| read access | 1.574 ns | 2.400 ns | 1.177 ns | 1.933 ns | 2.022 ns |
| clk to wl_en | 0.781 ns | 1.147 ns | 0.603 ns | 0.939 ns | 1.001 ns |
| wordline to sae | 0.237 ns | 0.332 ns | 0.191 ns | 0.277 ns | 0.307 ns |
| sae to dout | 0.295 ns | 0.484 ns | 0.202 ns | 0.378 ns | 0.381 ns |
| sae after clk, earliest and latest read | 1.348, 1.351 ns | 1.990, 2.002 ns | 1.038, 1.038 ns | 1.632, 1.635 ns | 1.717, 1.719 ns |
| split at sae 0.25 V, address 30, stored 1 and 0 | 324.7, 295.2 mV | 257.9, 229.8 mV | 376.4, 347.1 mV | 258.2, 231.2 mV | 332.6, 307.3 mV |
| address settled | 0.354 ns | 0.465 ns | 0.303 ns | 0.410 ns | 0.450 ns |
| split ready | 0.094 ns | 0.112 ns | 0.081 ns | 0.073 ns | 0.132 ns |

Every read returned its word (48 bits) with no output moving in a write or in the idle cycle. The access at ss_cold
is over the 2.0 ns stretch row (2.400 ns), which is printed and gates nothing; the limit is 5.0 ns.

sae now comes 1.04 to 2.00 ns after the clock edge, and the checkerboard's step windows, which were the constant 0.7
to 2.0 ns after each edge, would miss the slow corners' sae. benches/sae_times.py writes the earliest and latest sae
of those five runs into benches/sae_times.csv, and benches/sequences.py places the breakpoints every 0.1 ns from
0.2 ns before the earliest to 0.5 ns after the latest, rounded outwards to 0.1 ns: 0.8 to 2.6 ns after each edge,
19 breakpoints where there were 14. The lead covers the tail turning on before sae's 50% point, and the tail covers
regeneration and the output latches at ss_cold (sae to dout 0.484 ns). One window serves every corner, since the parameters
signoff gives a deck (supply and temperature) do not tell ss_cold from sf_cold or ff_hot from fs_hot. The stop rate on these settings is in "Stop rate of the
checkerboard settings" below.

### The wordline ended at sense

sae used to reach the wordline through the done register, wl_en, the predecoder NAND3, dec_final and wl_driver: on
the routed controller wl15 fell 0.55 ns after sae at tt and 0.90 ns at ss_cold, and the selected data line reached
0 V in every read (read bench of the .ci/run of commit 58c11a6).

Now the delay chain ends the read. A fourth inverter in the chain, xp6/xn6 on n3, drives stop_n, which falls with n4,
one stage before sae's 50% point. stop_n is the fourth input of the four high-line predecoder gates (now NAND4s) and
the third input of col_select's two gates (now NAND3s). When it falls it pulls the selected ph_n line and sel_n high,
so wl15 and the column select fall. One line group is enough, since dec_final's NOR2 deselects when either input
rises. The sizes:
- The NAND4s have four 2.0 um NMOS in series, which pull down as the NAND3s' three of 1.5 um do, so both line groups
  fall together.
- The stop PMOS is 2.0 um on each ph_n line (23 fF), and 1.0 um on each sel_n.
- col_select's stacks are three 0.75 um devices, where there were two of 0.5 um.
- stop_n is high through the decode, so it sits next to vss in each stack.
- sense_start's balance copies follow the wider inputs, and the top carries 30 um of wire on stop_n.
- xn6 is 2.0 um for about 30 fF. xp6 is 0.5 um, since stop_n rises at clk fall, after wl_en has fallen. It is
  high again about 1.3 ns after sense_start falls at ss_cold, where the macro leaves about 5 ns before the next
  wl_en (the sense bench's failure below).

The done register is unchanged. It still holds wl_en low for the rest of a read's cycle, but the wordline no longer
waits for it. In a write sense_start stays low, so stop_n stays high and the write's wordline is untouched.

**First attempt: sae moved.** With xp6/xn6 at 1.0/2.0 um on n3 and the chain otherwise as before, n3 carried 6 um of
gate where it had carried 3 um, and its weak rising stage slowed. sae came 0.157 ns later at tt (1.506 against
1.348 ns after the edge) and 0.23 ns later at ss_cold. The split at 0.25 V grew to 541 mV at tt, the access to 1.722
ns, and the data line still fell to 0.32 V (read bench at tt and ss_cold on the working tree before commit a9c1400). Fix: the two devices
on sae's rising path, xn2 and xp3, went to twice their width (0.3 and 0.6 um), and xp6 to 0.5 um. sae then came at
1.348 ns at tt and 1.985 ns at ss_cold, where the table before the change had 1.348 and 1.990 ns.

The read bench at the five corners (`signoff sim signoff/sram.toml read --corner CORNER` on commit a9c1400, core
extracted) now prints the latest interval from sae (50%) to the fall of the read's wordline (50%), and the lowest
level of the data lines in any read:

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| sae to the wordline's fall | 0.158 ns | 0.259 ns | 0.103 ns | 0.194 ns | 0.203 ns |
| lowest data-line level | 0.531 V | 0.554 V | 0.504 V | 0.515 V | 0.478 V |
| read access | 1.574 ns | 2.397 ns | 1.178 ns | 1.933 ns | 2.022 ns |
| sae after clk, earliest and latest read | 1.348, 1.350 ns | 1.985, 1.998 ns | 1.038, 1.039 ns | 1.631, 1.634 ns | 1.716, 1.719 ns |
| split at sae 0.25 V, address 30, stored 1 and 0 | 314.0, 284.1 mV | 246.7, 217.2 mV | 366.8, 337.4 mV | 249.8, 222.3 mV | 322.5, 296.7 mV |
| split ready | 0.085 ns | 0.089 ns | 0.073 ns | 0.075 ns | 0.111 ns |

The row wordline_end_at_sense holds the first line at most 0.3 ns at every corner, about three gate delays at
ss_cold. Every read returned its word, with no output moving in a write or in the idle cycle. The splits are 10 to
13 mV lower than on commit 76571e8 (table above), while sae sits where it was. In the bitline copy of the read bench
described below, wl15 rose 4.8 ps later at tt (1.1163 against 1.1115 ns after the edge), wl_en 2 ps later, and
the split grew at 1.96 mV/ps where sae passes 0.25 V. That accounts for 9.4 of the 10.7 mV lost at tt. We did not
separate the NAND4s' share of the later rise from that of the wider wl_en load.

**The read energy hardly moved.** The energy bench at tt on the same tree gave 2.668 pJ a read (1.459 pJ periphery,
1.208 pJ control logic), against 2.67 pJ before. To see why, a copy of the read bench that also saves column 1's
bitlines of bit 0 (bl1_0, blb1_0) ran at tt on commit 5222206 and on b76ccbf, the tree before the change. In the reads
of address 30, column 1 is half-selected: its cells are on the open wordline, but it has no data line. Its
discharged bitline reached -0.011 V with the wordline ended at sense (open 0.39 ns), against -0.035 V before (open
0.79 ns). The selected data line now stops at 0.54 V where it reached -0.07 V. So the selected columns no longer swing
rail to rail, but the half-selected column measured still does, and the other seven are the same circuit. A
bitline with no data line falls in well under the 0.39 ns that the wordline stays open at tt. The architecture's goal of 1.5 pJ at tt is not reached, and the open
list says so (read_energy_goal). A read at tt still holds the wordline open long enough for ss_cold's 110 mV
design point, and 1.21 pJ of each read is the control logic.

**The order of sae's fall.** sae falls at clk fall. On one net it can't close the output latches' gates before it
turns the isolation devices back on: the gates are NMOS and turn off only once sae is below an NMOS threshold, while
the isolation PMOS turn on once sae is a PMOS threshold below vdd.
The data lines keep the read's polarity until the precharge, as the table's lowest levels show, so a node that the
latch has set low may rise towards its data line. That can only send both sense outputs low, which the output
latch holds through. The read bench's idle cycle and the writes after reads saw no output move at any of the five
corners. The checkerboard runs (Stop rate of the checkerboard settings) count every move in a write.

**The model follows.** The read-path block of the model bench has a fourth cycle at address 30 with no sense_start,
as in a write. There it times the wordline's and the select's fall from wl_en. In the reads it times their fall from
sae, as t_wordline_stop_ns and t_select_stop_ns. At tt these are 0.157 and 0.153 ns (`signoff sim signoff/sram.toml
model --corner tt` on the tree of commit 5222206, whose parameters are benches/model/typical.args). The core model
ends a read's wordline and select that long after sae. model_access read 0.94% at tt in that run.

**A failure met: the sense bench's second read came too soon.** After the whole run, the sense bench at 30 draws a
corner on commit 83afde7 gave 104.1 mV for the stored-1 margin at ss_cold, where the run of commit 58c11a6 gave
174.6 mV. Without mismatch its stored-1 split at ss_cold was 184.1 mV, against 240.0 mV on the tree before the stop
(b76ccbf) and 246.7 mV in the read bench. The bench packs its reads: the stored-1 read started 1.4 ns after the first
read's sense_start fell. stop_n rises only after n3 falls through the chain's slow falling stages and then through
xp6 (0.5 um), 1.3 ns after sense_start falls at ss_cold. A copy of the bench that saves stop_n found it at 0.71 V of
1.08 V when the second read's wl_en rose. The NAND4s and NAND3s then pulled down through a half-on device, and the
wordline came 19 ps late. In the macro about 5 ns pass between sense_start's fall and the next wl_en, and the read
bench and the checkerboard read normally. Fix: the bench's second read starts at 3.5 ns, 2.0 ns after the first
one's sense_start falls (commit eb79da0). Without mismatch at ss_cold it then gave a stored-1 split of 230.0 mV and
a stored-0 split of 200.5 mV, and at tt 291.7 and 262.2 mV. The set of 30 draws a corner on eb79da0 (`signoff sim
signoff/sram.toml sense --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30`) gave margins of 163.7 mV (stored 1)
and 145.3 mV (stored 0) at ss_cold, the worst corner, where the run of 58c11a6 gave 174.6 and 140.3 mV. None of its
155 runs stopped. On a patched copy with the fault, the same bench at ff_hot without mismatch gave a split-ready
interval of -0.0284 ns, against 0.0922 ns clean. The sign-off's sense rows in the `.ci/run` of commit df48433 ran on
the bench before this fix. They were met, but their figures are lost. The bench's comment was reworded after the set
ran; its lines that simulate are the same.

**The sense and read benches disagree by 17 mV.** Without mismatch at ss_cold the sense bench's splits lie 16.7 mV
below the read bench's (230.0 against 246.7 mV stored 1, 200.5 against 217.2 mV stored 0). The architecture asks
for 5 mV. On the tree before the stop the gap was already 17.9 mV (sense 240.0 mV at b76ccbf, read 257.9 mV in the run
of 58c11a6), so it did not come with the stop. The read bench's split at ss_cold was 238.3 mV on the Yosys
controller (Split level and offset search) and 257.9 mV on the routed one. The sense bench, which drives wl_en and
sense_start from two kit buffers and has no controller, stayed at 240.0 mV. We did not trace which edge of the
routed controller gives the read bench the extra split. This is not mended; the open list holds it
(sense_read_split_agreement).

**The delay-chain fault re-aimed.** The old patch left stages 2 and 3 out and fed the driver from n1. Now n1 would
also carry the stop inverter, 5.5 um of gate on the chain's smallest stage, so the faulted sae slowed. The sense bench
at ff_hot without mismatch gave split_ready_ns = -0.0136 ns on a patched copy, against 0.0921 ns clean (`signoff sim
signoff/sram.toml sense --corner ff_hot --samples 0` on the tree of commit a9c1400). That is caught by 14 ps only.
Leaving stages 1 and 2 out instead and feeding stage 3 from the chain's input gave +0.0618 ns, which is not caught.
The patch now feeds only the sae driver (xp4/xn4) from n1, so sae skips both delay stages while stop_n still comes
from n3. That gave -0.0285 ns against 0.0921 ns clean, 28 ps on the failing side. Its context is the chain's stage 3
and driver lines. A generated sae driver would move those lines, and the patch would then be re-made.

## Write enable behind the wordline

A write at sf_cold with mismatch could leave a cell unwritten, because we_en reached the write drivers about 0.5 ns
after the wordline. The flow's output buffer on we_en, a sg13g2_buf_1 sized for the SDC's 30 fF, drove the eight
write drivers, and the drawn write driver alone carries 9.47 fF of wiring on we_en (3.61 fF of it to d) and 8.34 fF
on d in sram_core's extraction. In all we_en carries about 125 fF. While it lagged, both data lines of the selected
column floated, so the selected cell read itself and discharged the bitline on its 0 side. When the driver then
pulled the other line low, both bitlines were low, and a draw whose access device is weak against its pull-up could
no longer pull its 1 node below the trip point. The bench below saves the storage nodes, not the bitlines. In the
failing draw the cell's 1 node stayed at 0.69 to 0.73 V and its 0 node at 0.01 to 0.03 V for as long as the
wordline was open, and the cell went back to its old value when the wordline fell. we_en crossed 50% 0.5 ns after
the wordline there, with an edge of about 0.6 ns.

The benches had not seen it for three reasons:
- Slices 1 to 7 carried the schematic write driver, which has none of the drawn driver's wiring, and the top gave
  we_en no wire estimate, so we_en carried the drawn wiring of one write driver in eight.
- The write and core_write benches run without mismatch, and core_write drives we_en from a kit buffer ahead of the
  row.
- The undrawn columns are schematic with the 0.2 fF/um estimate, lighter than the drawn column.

### Loads

The slice now adds the drawn write driver's wiring as the extraction gives it (5.86 fF on we_en, 4.73 fF on d and
3.61 fF between them), the top adds 100 um of wire on we_en to the eight write drivers, as sae has to the sense
amplifiers, and the model's controller block loads we_en and d the same way (commit 362d1e1).

### The write bench with a drawn core in every slice

benches/write_mismatch.sp is the macro's write path with sram_core as every slice: the routed controller, the
predecoder, col_select, the delay chain and the row drivers of rows 0 to 14 as in the top, and in each slice a drawn
core beside the schematic column 1. we_en then carries eight drawn write drivers and each written cell is a drawn
one. Each core keeps its own precharge driver, so each core's pre_n carries the rest of the macro's precharge gates
as two lumped devices and the macro's pre_n wire. pre_ctl then carries eight driver inputs where the macro has one.
Row 15 is selected in core 0 alone, and the other cores hold theirs deselected. Each run writes every drawn cell of
rows 0 to 14 once, from a word that its write inverts (even rows 0xAA to 0x55, odd rows 0x55 to 0xAA), so every
cycle writes four 1s and four 0s and d moves every cycle. benches/macro.py counts a cell as written when it holds
its old value as its wordline rises, its storage nodes cross while the wordline is high, and it still holds the new
value at the next clock edge. It prints the slowest write (wordline 50% to the crossing) and we_en's latest lag
behind the wordline. Rows write_drawn_slices and
write_time_drawn_slices hold the count at 0 and the slowest write at the specification's 2.0 ns.

On the controller of commit 50cce77, before the fix, two draws at sf_cold (`signoff sim signoff/sram.toml
write_mismatch --corner sf_cold --samples 2`) left one cell unwritten: slice 0's cell of row 1 stayed at 1 in the
first draw. The slowest writes took 2.94 and 2.84 ns, and we_en rose 0.50 ns after the wordline in every cycle. An
earlier form of the bench, which wrote every cell both ways in 30 cycles, gave the same unwritten cell and slowest
writes of 4.01 and 4.25 ns.

### Fix

we_en now comes from a kept sg13g2_buf_8, the SDC sets 125 fF on it, and clk_write follows clk_word through two
sg13g2_dlygate4sd2_1 in place of a sg13g2_dlygate4sd3_1 and a sg13g2_dlygate4sd1_1 (commit 5742aba). The delay keeps
we_en after the column select, which the SDC checks against wl_en plus 0.2 ns at the fast Liberty corner and 0.4 ns
at the slow one.
- First choice: a sg13g2_dlygate4sd2_1 followed by a sg13g2_dlygate4sd1_1. The flow's fast-corner check missed by
  0.010 ns (we_en 0.190 ns after wl_en, 0.2 ns asked). Two sg13g2_dlygate4sd2_1 meet it by 0.023 ns, the flow's worst
  fast slack, and leave the slow slack at 0.114 ns.

The write bench of the whole macro, with the loads above and the clock tree of the next section
(`signoff sim signoff/sram.toml write --corner C` on the tree that holds the tree to sg13g2_buf_2 and sg13g2_buf_4;
we_en's lag and edge read off the bench's saved waveforms). On commit 5742aba, before the tree was held, every figure
was within 2 ps of these and the lags within 0.01 ns.

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| we_en after the wordline, 50%, latest (ns) | 0.11 | 0.13 | 0.10 | 0.13 | 0.14 |
| we_en edge, 10 to 90% (ns) | 0.11 | 0.17 | 0.08 | 0.12 | 0.15 |
| write, wordline to cell flip (ns) | 0.372 | 0.555 | 0.287 | 0.476 | 0.449 |
| write data settled before we_en (ns) | 0.150 | 0.191 | 0.123 | 0.164 | 0.185 |

Before the change, on the construction with the light we_en (commit ac9ec8a), the same bench gave 0.573 ns at tt and
0.689 ns at sf_cold, with we_en 0.26 ns after the wordline at tt.

The bench with a drawn core in every slice, five draws at every corner (`make write-draws` on commit 9edc508, whose
clock tree was the flow's own choice, 120 writes a run, 300 of each value at each corner):

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| cells left unwritten, 5 draws | 0 | 0 | 0 | 0 | 0 |
| slowest write over the draws (ns) | 0.388 | 0.589 | 0.299 | 0.515 | 0.469 |
| fastest draw's slowest write (ns) | 0.373 | 0.560 | 0.286 | 0.485 | 0.450 |
| we_en after the wordline, latest (ns) | 0.115 | 0.145 | 0.101 | 0.136 | 0.141 |

On the first two draws at sf_cold the slowest writes went from 2.94 and 2.84 ns before the fix to 0.50 and 0.51 ns.

### The controller's clock tree

The whole `.ci/run` of commit 9edc508 (clean clone, empty HOME, 2026-12-28) was ended by hand after 80 minutes. The
core had ended SIGNOFF PASS and the rebuilt check had passed 24 of 24 items, but the macro's checkerboard at tt, draw
2, had stopped with a time step too small at 441.367 ns, as sae fired in a read, and the other first-wave
checkerboard runs had taken 67 to 72 minutes each, against 33 to 35 minutes in the run of commit df48433. The whole
run would have run past CI's 120 minutes. With the kept we_en buffer and its new load the flow had built the clock tree
anew: a sg13g2_buf_4 root and sg13g2_buf_8 leaves where it had a sg13g2_buf_2 root and sg13g2_buf_4 leaves. The
strobes' slack was the same.

We took that run's decks of the tt draw 2 and the sf_cold draw 1 and ran them to 450 ns (one ngspice run each,
several at once, Transient iterations as ngspice prints them):

| deck to 450 ns | tt draw 2 | sf_cold draw 1 |
|---|---|---|
| routed controller of commit 5742aba, with the write driver's wiring | 86,426, stopped at 441.367 ns | 43,493 |
| the same without the wiring of commit 362d1e1 | 85,876, stopped at 441.367 ns | not run |
| controller of commit ac9ec8a, with the wiring | 43,098 | not run |
| controller of commit ac9ec8a, without the wiring | 42,985 | 43,613 |
| controller with the clock tree held to sg13g2_buf_2 and sg13g2_buf_4, with the wiring | 42,324 | 43,475 |

On the tt draw the wiring added to we_en and d makes no difference; the controller's netlist does. At sf_cold draw 1
the two controllers take the same steps to 450 ns, and the first-wave runs of that `.ci/run` that ran to the end
took 27,669 to 28,382 time points, as many as the held tree's, so these runs do not explain their long wall times. flow/config.mk now gives
clock_tree_synthesis `-root_buf sg13g2_buf_2 -buf_list {sg13g2_buf_2 sg13g2_buf_4}`. The flow then builds a tree like
the earlier one. Its worst slack is 0.102 ns at the slow Liberty corner and 0.024 ns at the fast one (0.114 and 0.023
ns with the flow's own tree), and the netlist differs from that of commit ac9ec8a in the we_en path, one clock load
buffer, a sg13g2_dfrbpq_2 for the en register and a sg13g2_buf_2 on pre_n. We did not find which instance of the
larger tree made ngspice take the extra steps, so the cause inside the netlist is not known.

Whole checkerboard runs to 1290 ns, from the same decks with the wiring (five at once beside up to eight other
simulations on the 8 cores):

| run | controller | bits correct | outputs moved in writes | slowest access | transient iterations | wall time |
|---|---|---|---|---|---|---|
| tt draw 2 | held tree | 512 | 0 | 1.5839 ns | 123,082 | 62 min |
| tt draw 2 | commit ac9ec8a | 512 | 0 | 1.5826 ns | 125,774 | 63 min |
| sf_cold draw 1 | held tree | 512 | 0 | 1.9467 ns | 126,327 | 65 min |
| fs_hot draw 2 | held tree | 512 | 0 | 2.0283 ns | 124,567 | 65 min |
| ss_cold draw 1 | held tree | 512 | 0 | 2.4090 ns | 129,827 | 66 min |

The figures are those of benches/macro.py on each run's saved waveforms. These runs were made outside the sign-off,
each ngspice started by hand with the kit's OSDI models, where it ran two threads, so their wall times say nothing of
a sign-off run's. The held tree and the tree of commit ac9ec8a take the same number of steps on the tt draw.

### Integration settings of the bench

Runs of the earlier form (31 cycles) at sf_cold, two at once, with other runs on the machine. The trtol 30 row
with windows ran on the controller before the fix, the others on the fixed one unless they say otherwise:

| setting | time a run | result |
|---|---|---|
| Gear, reltol 1e-3, chgtol 1e-15 (the write bench's) | 20.4 min | reference; slowest write 0.499 and 0.512 ns |
| trapezoidal, same tolerances | 15.7 min | slowest write within 1 ps of Gear; on the old controller a draw stopped with a time step too small at 182 ns, at the inner node of the and3 before we_en's buffer |
| Gear, trtol 15 | 16.7 min | slowest write 10 ps above Gear's |
| Gear, trtol 30, with the checkerboard's step windows | 12.3 min | 35 and 9 deselected drawn cells flipped, each while a write to another row held its bitline at 0 V, for example slice 1's cell of row 1 at 163.5 ns, 3.5 ns after the edge and outside the windows |
| Gear, trtol 30, 0.1 ns step limit | about 15 min | slowest write 25 to 37 ps above Gear's; on the old controller a draw stopped at 72 ns at the same node |

The bench kept the write bench's settings until the sign-off time had to come down; it now takes the trapezoidal rule at the same tolerances (Sign-off cost, Step windows on the reads alone). The false flips under trtol 30 are a caution for the checkerboard, which
uses that setting. Its deck reads every bit, and its drawn column is bit 0 alone; we did not look for such flips in
its runs beyond the bits it counts.

### Cost

A run of the committed bench (16 cycles) took 12.5 minutes with four runs on the machine. In `make write-draws` on
commit 9edc508 the 25 runs took 10.9 to 15.8 minutes each and 319 CPU minutes in all (from each deck to the end of
its log), in 53 minutes on 8 cores beside the five read runs of `make sae-times`. Five draws at every corner would
put that on top of the 550 CPU minutes of the last whole run, against CI's 120 minutes. The sign-off therefore
takes five draws at sf_cold, the writeability corner, and two at the other corners (13 runs), and `make
write-draws` runs five at every corner outside CI. In the `.ci/run` of commit 5901eaa the 13 runs took 9.8 to 11.8
minutes each and 142.4 CPU minutes, and they put the whole run past CI's 120 minutes (Sign-off cost, The run of
commit 5901eaa). Every one left 0 cells unwritten; the slowest writes were 0.485 to 0.514 ns over the five draws at
sf_cold and 0.589 ns at ss_cold.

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

### Split level and offset search

The split is taken where sae reaches 0.25 V. The amplifier starts to decide when its tail (xtail, 2.0/0.13 um,
gate on sae) conducts, and before that the latch only follows the data lines through the isolation devices. At
sae's 50% point the tail already conducts and the isolation devices still pass the lines, so the split held what
the latch itself had pulled, and a slower sae edge gave a larger split while the latch decided earlier.

The level comes from the tail's threshold at the five corners. We swept the tail alone (sg13_lv_nmos 2.0/0.13 um,
source and bulk at vss, gate from 0 to vdd in 1 mV steps) at each corner's process and temperature, and took the
gate voltage at which the drain current reaches 0.1 uA per square (1.54 uA), the constant-current threshold of
tables/gmid.py. Before sae rises the tail's drain sits between vss and vdd, so the sweep was made at three drain
voltages. These were ngspice 45 runs of a throwaway deck, outside the benches and not kept in the project.

| corner | drain at 0.3 V | drain at 0.6 V | drain at vdd |
|---|---|---|---|
| tt (1.2 V, 25 C) | 0.411 V | 0.391 V | 0.369 V |
| ss_cold (1.08 V, 0 C) | 0.490 V | 0.473 V | 0.456 V |
| ff_hot (1.32 V, 70 C) | 0.316 V | 0.295 V | 0.269 V |
| sf_cold (1.08 V, 0 C) | 0.460 V | 0.442 V | 0.424 V |
| fs_hot (1.08 V, 70 C) | 0.346 V | 0.325 V | 0.305 V |

The lowest is 0.269 V, at ff_hot with the full supply on the drain. A threshold does not scale with the supply, so
the level is a voltage and not a fraction of vdd, and 0.25 V lies below the tail's threshold at every corner. It is
pessimistic where the tail starts later. The read bench's stored-1 read of address 30 gives 238.3 mV at 0.25 V and
277.1 mV at ss_cold's own 0.456 V, and 301.8 against 327.2 mV at tt's 0.369 V.

The level is written once in each bench that measures at it: SAE_LEVEL_V in benches/macro.py (split_a30_one_mv,
split_a30_zero_mv and split_ready_ns), sae_level in benches/sense.sp (split_one_mv, split_zero_mv, split_ready_ns
and the offset) and sae_level in benches/model/read_path.sp (split_one_mv and split_ready_ns). Stage timings stay at
50%, among them wordline_to_sae_ns, sae_to_dout_ns and the model's t_sae_rise_ns.

The split-ready interval (rows order_split_ready and order_split_ready_sense_ff_hot) is taken at the same level. The
110 mV design point has to be on the lines when the amplifier starts to decide, which is when the tail conducts, so
the interval ends at the instant of the split that the margin uses. It loses the part of sae's edge between 0.25 V
and half supply: 36 ps at tt, 43 ps at ss_cold and 31 ps at ff_hot. Without mismatch at ff_hot the sense bench gives
0.0953 ns, against 0.1265 ns at 50% in the same run. The delay-chain fault, caught on that row at -0.015 ns at 50%,
reads -0.0402 ns at 0.25 V, 135 ps below the clean 0.0953 ns (a copy of commit 5d3a09c with the fault's patch,
`signoff sim signoff/sram.toml sense --corner ff_hot --samples 0`; the same command on 5d3a09c itself gave 0.0953
ns, and at ss_cold a split of 240.05 mV, 1.75 mV from the read bench's 238.30 mV).

#### Offset search on floating lines (tried, not kept)

The bench searches the offset with 1 kOhm sources on dl and dl_n and the mux closed, about the reads' common mode at
sae 0.25 V. A search on floating lines was built and run on the whole set of sign-off draws, and it failed two of
them in each form tried (Failures of the search in the whole set, below), so the bench keeps the 1 kOhm search and
the offset under the reads' own load stays open. This subsection records the method and its figures.

The 1 kOhm search holds dl and dl_n with stiff sources and the mux closed. A read never has that: the amplifier's
inputs see a stiff source in place of the lines' own capacitance, and the latch's kickback through the isolation
devices moved nothing. Each search run now repeats the stored-1 read from 0.3 ns:

- a1 of the predecoder is low (source vrow), so row 15 is not selected and no cell discharges the lines, while
  wl_en, sense_start, col_select and the precharge driver run as in the read. Column 0 is connected through the mux,
  and after the precharge ends dl and dl_n float on the bitline, mux and data-line capacitance of the extracted core.
- Two bench current sinks (isink on dl, isink_n on dl_n) stand in for the cell. They rise over 50 ps at the read's
  wordline 50% time and end 0.2 ns after the read's sae. Their mean sets the common mode at sae 0.25 V to the mean of
  the stored-1 and stored-0 reads, and their difference sets the split.
- sae comes from sense_start through the dummy NAND3 and the delay chain, as in the reads, and the decision is
  sa_out - sa_out_n at the end of the run, as before.
- Each run measures the split and the common mode at sae's 0.25 V crossing. The bracket's ends are those measured
  splits and the offset is their mean. The next run's sink difference is interpolated between the two ends, or,
  while one end is still open, stepped from the last run by the split per unit of sink difference found so far.

The method adds no offset of its own. No switch opens or closes on the lines during the search, so nothing injects
charge. The sinks are ideal bench sources with no conductance and no mismatch, alike on both lines except for the
difference that the search sets. The offset is the split that each run measured, not the sinks' difference, so a
wrong scale of the sinks, the unequal capacitance of dl and dl_n, or the coupling of the pre_n and column-select
edges into the lines changes which difference is tried, never the split that is reported. The sample's mismatch is
kept by alter, with nothing reloaded.

The search keeps its rules. The bracket closes to 0.2 mV or less in measured split, up to two slow decisions are
tolerated while the bracket is wider than 2 mV, and the first run aims 0.3 mV off zero. The first run lands where
the sinks' split at that difference puts it (about 9 mV off its aim at tt, ss_cold and ff_hot), so the bracket is
set from it, 85 mV to the side that its decision leaves open, and ten runs close it. An error line is printed, and no
margin, when the amplifier does not resolve, when the offset lies outside that range, when a run's sae never reaches
0.25 V or its lines do not discharge, or when 12 runs leave the bracket open. Bitlines and data lines start the
search's uic runs at vdd by .ic, since a line still charging from zero would couple into the floating lines. The
bench prints search_runs, read_common_mv and search_common_mv beside the margins.

Two failures were met on the way:

- **Common mode overshot.** The first search scaled the common sink in proportion to the drop it measured. The
  pre_n and column-select edges lift the floating lines by about 40 mV at ss_cold (the line that stays high in the
  read is at 1.122 V on a 1.08 V supply at sae 0.25 V), so the drop does not scale with the sink. The common mode
  came out 28 mV above and 22 mV below the reads' in the first two runs of ss_cold draw 1, and the second run landed
  at -62.6 mV when aimed at -40.7 mV, so a search took 11 runs (commit 9c5734d). Fix: the first sink and gain allow
  for the lift that the reads' high line shows, and later runs correct both by secant (commit 0fe10f7).
- **The first run off its aim.** With a fixed range of 180 mV the bracket left after the first run was up to 10 mV
  wider than half of it, and ff_hot took 11 runs. Fix: the bracket is set from where the first run lands (commit
  180b1fc). The offsets of the three versions of the search agree within 0.13 mV on each of the six runs made with
  all three.

#### Figures before and after

Every figure here comes from the macro or the sense bench with sram_core extracted from its layout (capacitance
only) and every other block from its schematic, at the commits named in the list of runs below. Sense figures
after the change come from commit 180b1fc. The read deck did not change, and benches/macro.py has not changed since
commit 9c5734d. The read bench at tt was rerun at commit 0fe10f7 and gave the same figures as that post on the
waveforms of the run before. At ss_cold the figures after are that post on the waveforms of the run before, which
was not rerun.

| bench | corner | figure | before (sae 50%) | after (sae 0.25 V) |
|---|---|---|---|---|
| read | tt | split_a30_one_mv | 379.18 | 301.78 |
| read | tt | split_a30_zero_mv | 349.02 | 271.75 |
| read | tt | split_ready_ns | 0.1234 | 0.0875 |
| read | ss_cold | split_a30_one_mv | 292.55 | 238.30 |
| read | ss_cold | split_a30_zero_mv | 264.15 | 210.58 |
| read | ss_cold | split_ready_ns | 0.1271 | 0.0846 |
| sense, no mismatch | tt | split_one_mv | 379.44 | 303.75 |
| sense, no mismatch | tt | split_zero_mv | 349.24 | 273.71 |
| sense, no mismatch | tt | offset_mv | -2.155 | -3.006 |
| sense, no mismatch | ss_cold | split_one_mv | 294.54 | 240.17 |
| sense, no mismatch | ss_cold | split_zero_mv | 265.79 | 212.01 |
| sense, no mismatch | ss_cold | offset_mv | -1.570 | -2.521 |
| sense, no mismatch | ss_cold | split_ready_ns | 0.1752 | 0.1327 |
| sense, no mismatch | ff_hot | split_ready_ns | 0.1265 | 0.0953 |
| sense, no mismatch | ff_hot | offset_mv | | -2.269 |

Without mismatch at ss_cold the sense bench's splits lie 1.87 mV (stored 1) and 1.43 mV (stored 0) above the read
bench's, within the 5 mV that the architecture asks for, and 1.97 and 1.96 mV at tt. The ff_hot figure before is
the 50% interval that the run of commit 180b1fc measures beside the new one, since no run of f84898e was made there.

Mismatch draws 1 and 2 (signoff's fixed seeds):

| corner | draw | offset_mv before / after | margin_mv before / after | margin_zero_mv before / after |
|---|---|---|---|---|
| tt | 1 | 6.438 / 6.833 | 357.66 / 281.97 | 344.28 / 269.02 |
| tt | 2 | 1.751 / 1.201 | 365.45 / 291.61 | 338.80 / 264.48 |
| ss_cold | 1 | 6.243 / 6.429 | 270.95 / 218.12 | 254.98 / 201.66 |
| ss_cold | 2 | 1.360 / 0.859 | 279.55 / 226.95 | 260.52 / 207.17 |

Mean minus three sigma of the two draws, as signoff states the rows (limit 50 mV):

| corner | sense_margin before / after | sense_margin_zero before / after |
|---|---|---|
| tt | 345.0 / 266.3 | 329.9 / 257.1 |
| ss_cold | 257.0 / 203.8 | 246.0 / 192.7 |

The offsets moved by 0.2 to 1.0 mV with the new search. The margins fell by 53 to 76 mV, nearly all of it the
split read earlier on sae's edge. Two draws say little of three sigma over 30 draws, and sf_cold and fs_hot were not
run.

Runs, each `signoff sim signoff/sram.toml BENCH --corner CORNER -j 1` with `--samples 2` for the sense draws
(which also makes the run without mismatch) and `--samples 0` for one corner alone:

| commit | bench and corner |
|---|---|
| f84898e | read, tt and ss_cold; sense, tt and ss_cold |
| 0fe10f7 | read, tt |
| 180b1fc | sense, tt, ss_cold and ff_hot; model, tt |
| 0cc3949 | sense, sf_cold and fs_hot, no mismatch |
| 0cc3949 with the search at reltol 1e-4 | sense, ss_cold, no mismatch |

Without mismatch the search closed in ten runs at all five corners, with the common mode at sae 0.25 V within
0.001 mV of the reads'. At sf_cold it gave splits of 242.00 and 214.69 mV, an offset of -2.516 mV and a split-ready
interval of 0.109 ns, and at fs_hot 312.52 and 287.22 mV, -3.589 mV and 0.153 ns.

The search runs at reltol 3e-4, which the old search had shown to give the same offset as 1e-4. The new search at
1e-4 gave -2.862 mV at ss_cold against -2.521 mV, 0.34 mV apart and more than the 0.2 mV bracket, at 79 against
61 s of CPU. The two runs agree down to a bracket of 1.1 mV and then part on a decision about 0.3 mV from the
offset, where the latch resolves so slowly that the time step tips it, so the offset holds to about 0.4 mV whatever
the bracket. That is small beside margins of about 200 mV, and 3e-4 was kept.

The model bench at tt (commit 180b1fc) gives split_block_mv = 301.92 mV from the read-path deck, against 377.2 mV at
50% in the Real-number model section's table, and split_ready_ns = 0.1116 ns in that deck. Its timing parameters and
error_pct (0.977%) did not move, since they stay at 50%. The model's own split then still ran to sae's 50% point
(366.89 mV); it now ends at the same level (Real-number model, Comparison).

#### Cost

CPU seconds of single sense runs, read from /proc every 2 s while they ran, on the same 8-core machine with 8 to 11
other ngspice runs beside them throughout:

| deck | tt, 3 runs | ss_cold, 3 runs | ff_hot, 1 run |
|---|---|---|---|
| f84898e, ten decisions on 1 kOhm sources | 68.1 to 71.6 s | 58 to 64 s of wall time, not sampled | |
| 180b1fc, ten decisions on floating lines | 62.1 to 74.6 s | 57.2 to 69.6 s | 73.5 s |

A run costs what it did, within the spread of a loaded machine. Each search run still simulates about 2 ns from the
.ic state, and the search still makes ten decisions.

#### Failures of the search in the whole set

The first whole set of sense runs with this search (`signoff sim signoff/sram.toml sense -j 5`, with the sense deck of commit 180b1fc)
stopped one of the 90 draws it finished, ff_hot draw 4, with "the offset search did not close its bracket in 12
runs". Its first run landed at 8.07 mV with a common mode of 1224 mV, where every later run had 1180 mV, and decided
high. The later runs all decided low and crept up on it (7.10, 7.28, 7.37, 7.41 mV), because each was interpolated
towards the first run's sink difference, which had given 8.07 mV only at the first run's common mode. With unequal
lines the split that a sink difference gives moves with the sinks' mean.

The first fix (commit d2b5a47) kept the first run's end out of the interpolation and stepped from the last run when
two runs in a row moved the same end. Its whole set (`signoff sim signoff/sram.toml sense -j 8`) then failed two
draws at tt that the first set had passed:

- tt draw 14: the first run landed at 7.16 mV and decided low, and every later run decided high down to 7.31 mV.
  At the later runs' common mode (1080 against 1100 mV) the offset lay below 7.16 mV, so the first run's decision
  was wrong for them and no later run could land below it.
- tt draw 15: the sixth search run stopped at 0.67 ns with a time step too small under the trapezoidal rule
  (node xbpre.net1, the first of the pre_n input buffer), so it measured nothing.

The second fix (commit b0ca8ff) let the first run only place the bracket, 85 mV either side of where
it landed, with eleven runs in all and fourteen at most, and made a search run that stopped once more under Gear.
Its whole set (`signoff sim signoff/sram.toml sense -j 8`) gave 150 of 151 runs, with eleven search runs in 149 of
them and twelve in one, but ff_hot draw 4 stopped in its sixth search run at 0.574 ns with a time step of 6e-23 s,
under the trapezoidal rule and again at the same instant under Gear. That instant lies 1.7 ps after the sinks start
to rise, so the cause is likely in the sinks' setting for that run rather than in the integration, but it was not
found. signoff also voids a run whose log shows a stopped analysis even where a retry goes on, so a retry can't
serve. On a copy with the delay-chain fault the floating-line search failed as well: sae passed 0.25 V so soon after
the wordline that the sinks could not pull the lifted lines below vdd, and the check on that voided the run, so the
fault's row had no value. With that check removed (a copy of commit 9647024 with the fault's patch, `signoff sim
signoff/sram.toml sense --corner ff_hot --samples 0`) the faulted copy gave -0.040 ns and its search closed in 13
runs.

The time for a third form and a whole set to try it was not there, so the bench went back to the 1 kOhm search with
the split and split-ready at sae 0.25 V (commit 5d3a09c). That search had run every sign-off draw in every recorded
sign-off run, but there it held the lines about the reads' common mode at sae's 50% point, and 5d3a09c took the
common mode at 0.25 V as well, about 35 mV higher. In the `.ci/run` of commit eb50aee, two of the 150 draws (tt
draw 5 at 0.902 ns and sf_cold draw 26) then stopped in a search run with a time step of 6e-23 s as the latch
regenerated under the trapezoidal rule, so the sense rows had no value there and the macro ended SIGNOFF FAIL. Every
other row of that run was met and every fault caught. Commit b3f0f72 takes the search's common mode at sae's 50%
point again, so the search's inputs are those of the earlier sign-off runs while the split stays at 0.25 V, and its
whole set (`signoff sim signoff/sram.toml sense -j 8`) gave a value in all 151 runs: sense_margin 174.6 mV and sense_margin_zero 140.3 mV at ss_cold, 3 sigma of 30 draws. A search that lands near the offset drives
the latch near its metastable point, where the trapezoidal rule can stop; which draws do so depends on the exact
inputs, so the 1 kOhm search carries that risk too, and it is measured only by whole sets like these. The offset found on the floating lines moved by 0.2 to 1.0 mV against it in the four draws of the
table above, small beside margins of about 200 mV, but the offset under the reads' own load is not what the bench
reports, and that stays on the open list.

## Benches

The read bench runs 13 cycles: it writes addresses 31, 30 and 0, reads 31 (the first read after reset), 0 and 30,
idles a cycle, rewrites 30, 0 and 31 with the other word, and reads 31, 0 and 30. Each read of address 30 follows a
read of address 0, so both polarities come after the same access and a change of every row bit (review G1).
idle_dout_moves counts output bits that move in the idle cycle after a read, and the checkerboard's post prints the
address-settled interval over every access. That needs a1 to a4 and wl_en saved by benches/checkerboard.sp, which
does not save them yet, so the checkerboard's post fails until the deck does. On the routed view at tt
(`signoff sim signoff/sram.toml read --corner tt --out build/runs/read_tt_routed_seq`, the sram_ctrl cell on the
routed view as at 966b9db) the new sequence read 48 of 48 bits with no move in the idle cycle, an address-settled
interval of 0.354 ns, access 1.574 ns and splits at address 30 of 403.6 mV (stored 1) and 374.0 mV (stored 0),
against 378.6 and 346.8 mV when the stored 1 followed a write and the stored 0 a read of address 31. The run took
570 s against 476 s for the 9-cycle sequence. The Yosys view has not been run with the new sequence.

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
  Every setting stops at the same instant in the same draw, so we first put the cause in the device evaluation at
  that bias, and kept Gear, reltol 1e-3, KLU and rshunt 1e12 in the whole-macro decks. The shunt adds about 1.2 pA
  a node at vdd, so the standby deck, a single write, is left without it. The section on the false flip below
  shows that the time step was the cause after all.

- **`make` stopped on a fresh clone.** The read target simulates sram_core from its layout, but `all` never drew
  it, so a fresh clone stopped with "layout of sram_core: there is no file build/gds/sram_core.gds", and a fresh
  machine had no gdstk, which only the CI script installed. `make` now first installs the Python packages of
  requirements.txt when one of them is missing, and the read target depends on the GDS, which is a file target
  redrawn when a layout or generator script, a table or a netlist changes.
- **Write energy.** The energy bench ends with six writes to addresses 30 and 31, each inverting its word, so every
  cell written flips. The last four (110 to 150 ns) are integrated like the reads, per supply. At tt on commit
  b1c6a95 (`signoff sim signoff/sram.toml energy --corner tt`, macro with the extracted core) a write takes
  2.42 pJ: 0.07 pJ from the array supply, 1.43 pJ from the periphery and 0.92 pJ from the control logic. The read
  in the same run takes 2.34 pJ: under 0.001 pJ from the array, 1.47 pJ from the periphery and 0.87 pJ from the
  control logic. The run grew from 80 to 150 ns, and took 8.5 minutes beside eleven other simulations.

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

## False flip in a mismatch draw

The wrong bits and the stops of the checkerboard mismatch draws came from the time step. Mismatch draw 2 at ff_hot
read 0xF7, 0xF7, 0xFD and 0xF5 in place of 0xFF at addresses 2, 6, 18 and 22 before it stopped with "timestep too
small". The design review after step 1 (finding D6) followed the cell of address 2, bit 3 (row 1, column 0 of its
slice) in that run, on the schematic:

- At 261.55 ns, during the write of address 25, the cell's wordline is low. One of its bitlines is held at 0 V by
  the half-selected cell of row 12 in the same column.
- In one accepted step of 0.27 ns, q went from 1.32 V to 0.51 V. After that q and qb sat near the trip point, at
  0.60 V and 0.58 V.
- An off access device leaks nanoamperes. Moving about 1 fF by 0.8 V in 0.27 ns takes about 3 uA, so the flip is
  numerical.

ngspice's truncation-error check works on charge, and chgtol is its floor, 10 fC by default. A bitcell node holds
about 1 fC, so the error estimate on a cell node never reaches the floor and never limits the step there. The step
grows on the periphery's account, and Newton lands in the wrong state of the cell within one step. The stops of the
other draws come with the same coarse steps.

We set chgtol=1e-15 on the .option line of every whole-macro deck (checkerboard, read, write, energy and standby),
with the reason beside it. Gear, reltol 1e-3, KLU and rshunt 1e12 (not in standby) stay. The other cures were
tried in the review's runs on the schematic, whose folders are not kept, and were weaker.

| setting | ff_hot draw 2 | ss_cold draw 1 | remark |
|---|---|---|---|
| chgtol 1e-14 (default) | wrong bits, then stops | stops at 1101.8 ns | |
| step limit 0.1 ns in .tran | | stops | costs nothing, cures too little |
| cshunt 1e-15 | | | carried a stopped draw to the end, but it changes the circuit and slowed the ss_cold read from 2.06 to 2.39 ns |
| chgtol 1e-15 | 512 of 512 bits, 38 min | 512 of 512 bits, 40 min | 1.6 and 1.35 times the wall time |

A looser chgtol can bring the false flip back, so it is not a knob for run time. Raising trtol, the check's safety
factor, at the same chgtol kept the cells' disturbances over 300 ns of ff_hot draw 2 within 9 mV of trtol 7, but
stopped runs as the sense amplifiers fired; with a breakpoint every 0.1 ns across that firing it ran all eleven runs
with every bit right, and the checkerboard deck now uses it (Sign-off cost, Sixth attempt).

We ran the one draw that had not been run with chgtol=1e-15, ff_hot mismatch draw 1 (seed 1), with the deck that
signoff writes for it, on one thread. The run was made before commit 1cd4853, on the decks that it commits, so it
also carries the new output loads (see Output loads below).

| run | bits_correct | dout_moves | slowest access | stop | wall time |
|---|---|---|---|---|---|
| checkerboard, ff_hot, mismatch draw 1 | 512 of 512 | 0 | 0.922 ns | none, ran to 1290 ns | 52.8 min |

The draw stopped at 580.8 ns with the step-1 settings. Its wall time was taken while other jobs loaded the machine
to 5 to 12 runs on 8 cores, so it reads high against the 38 and 40 minutes above.

The other seven draws have not been rerun with the new settings, so the function and dout_hold rows stay open until
all ten draws are.

## Accuracy of the timing benches

We compared each timing bench with a reference run of the same deck at reltol 1e-4 and chgtol 1e-16 (for the sense
bench also in its offset search), at tt and ss_cold, without mismatch. The reference decks are the ones that signoff
wrote, with only the .option line changed. Every figure is from the schematic. The whole-macro runs carry the new
output loads.

| bench | figure | corner | chosen settings | reference | difference | bar |
|---|---|---|---|---|---|---|
| read | access_ns | tt | 1.2796 | 1.2710 | +0.68% | 2% |
| read | access_ns | ss_cold | 2.0160 | 2.0035 | +0.63% | 2% |
| read | split_a30_one_mv | tt | 385.31 | 383.70 | +1.6 mV | 5 mV |
| read | split_a30_zero_mv | tt | 381.88 | 380.71 | +1.2 mV | 5 mV |
| read | split_a30_one_mv | ss_cold | 299.33 | 300.40 | -1.1 mV | 5 mV |
| read | split_a30_zero_mv | ss_cold | 290.09 | 290.93 | -0.8 mV | 5 mV |
| write | write_ns | tt | 0.43913 | 0.43595 | +0.73% | 2% |
| write | write_ns | ss_cold | 0.61378 | 0.60680 | +1.15% | 2% |
| sense | split_one_mv | tt | 371.13 | 371.93 | -0.8 mV | 5 mV |
| sense | split_zero_mv | tt | 376.16 | 377.68 | -1.5 mV | 5 mV |
| sense | split_one_mv | ss_cold | 279.49 | 280.12 | -0.6 mV | 5 mV |
| sense | split_zero_mv | ss_cold | 286.30 | 287.19 | -0.9 mV | 5 mV |

Every bench meets its bar at its present settings (read and write at reltol 1e-3 with chgtol 1e-15, sense at
reltol 1e-4 with the default chgtol), so no bench was tightened.

The chosen runs are `signoff sim signoff/sram.toml read --corner tt,ss_cold`, the same for write, and `signoff sim
signoff/sram.toml sense --corner tt,ss_cold --samples 0`. Each reference run is the deck that one of them wrote at
its corner, with the .option line changed. All were made before commit 1cd4853, on the tree that it commits.

| run | wall time |
|---|---|
| read, tt and ss_cold, chosen | 256 s and 247 s |
| read, tt, reference | 724 s |
| read, ss_cold, reference | 718 s |
| write, tt and ss_cold, chosen | 178 s and 173 s |
| write, tt, reference | 497 s |
| write, ss_cold, reference | 502 s |
| sense, tt and ss_cold, chosen | 52 s and 53 s |
| sense, tt, reference | 200 s |
| sense, ss_cold, reference | 152 s |

The two benches do not agree with each other on the split. Without mismatch the sense bench gives 279.5 mV for a
stored 1 at ss_cold and the read bench 299.3 mV, 20 mV apart, where the architecture's Verification section asks
for 5 mV. At tt they give 371.1 and 385.3 mV. Each bench agrees with its own reference within 1.6 mV, so the
difference lies in what the benches simulate, not in their tolerances. It is left for the work on the sense bench
against the extracted core.

## Sense bench cost

The sense bench holds 945 devices. The path takes 145 in sram_core, 118 in the predecoder, 24 in the six
dec_final, 22 in col_select, 10 in the delay chain, 4 in the precharge driver, 24 in the input buffers and 24 in
the output latch of slice 0. The loads take 99 in column 1, 84 in the row-15 cells of columns 2 to 15, 1 for the
other columns' precharge gates, 77 in 7 colmux, 77 in 7 sense amplifiers, 168 in their 7 output latches and 68 in
2 sg13g2_dfrbp_1. We profiled mismatch draw 1 at tt with ngspice's own counters, before commit 1cd4853 and on the
tree that it commits:

| part | simulated time | time points | Newton iterations | seconds |
|---|---|---|---|---|
| loading, operating point and the rest | | | | about 6 |
| the reads and the write | 7.6 ns | 788 | 2850 | 12.3 |
| each of the 10 offset-search runs | about 1.9 ns | about 150 | about 560 | about 2.5 |
| all 10 search runs | 19 ns | 1496 | 5634 | 24.8 |
| whole run | | 2284 | 8484 | 42.9 wall |

An iteration costs about 4.4 ms, which is 945 devices at about 5 us each, so device evaluation is nearly all of the
time. Half of each search run's points fall before sense_start rises at 0.3 ns, while the circuit settles from the
zero state that uic starts from (33 points in the first 0.1 ns).

We tried, on the same draw, with the offset unchanged at 15.227 mV unless stated:

| change | iterations | wall | result |
|---|---|---|---|
| none | 8484 | 42.9 s | |
| KLU in place of the sparse solver | 8484 | 42.4 s | no gain |
| search step limit 200 ps in place of 50 ps | 8283 | | 2% fewer iterations |
| the same, and the search stopped 0.5 ns after sae in place of 1 ns | 7915 | | 7% fewer, with less time for an input near the offset to resolve |
| search runs from an operating point in place of uic | 4755 in the search | 84.1 s | each operating point needs gmin stepping and about 4 s, and the offset moved to 15.423 mV |
| 50 ps print step in the search, and in the reads | 8373 and 8380 | | no gain |

None of these reaches 25 s a run, so the bench is unchanged and the aim is not met. Today's run takes 47 to 54 s
(`signoff sim signoff/sram.toml sense --corner tt --samples 5`, 5 draws, before commit 1cd4853 and on the tree that
it commits, with other runs sharing the machine). The search has to be rebuilt to go
further. Two ways look open, and neither is tried yet:

- One transient for the whole search. sense_start pulses once per decision, and the control script stops the run
  after each sae, reads the decision, sets the next level by alter and resumes. This removes nine settling starts,
  but the latch and the delay chain then need a reset between decisions, which may cost nearly as many points.
  ngspice does stop, alter and resume in batch mode, though a stop condition has to be deleted before resuming.
- Fewer decisions. The latch's resolution time grows with the log of the input's distance from the offset, so a
  search that uses it beside the sign needs fewer runs than ten halvings for the same 0.2 mV.

A second attempt, on the sense bench in its present form (see Sense bench against the read bench), looked at the
loads (runs of the sense bench of commit 59a7025 and of copies of its deck with each change made, user CPU of single
runs at a load of about 4 on 8 cores):

| change | devices | CPU a run | figures |
|---|---|---|---|
| none | 957 | 52.8 to 57.2 s | |
| the 7 load latches and 7 load sense amplifiers as one instance each with m=7, the row-15 cells of columns 2 to 15 as one cell of kit devices with m=14, the dout flip-flop as sg13g2_dlygate4sd3_1, the sae flip-flop as sg13g2_inv_1 (its clock input), 9 halvings | about 600 | 31.6 to 32.4 s | splits within 0.2 mV at tt and ss_cold, timing within 0.6%, offsets of 5 draws within 0.49 mV |
| the same with the 7 colmux lumped as well | | 25.0 s at a load of 1.4 | split_zero_mv at ss_cold moved by 0.51 to 0.55 mV |

The change was not taken. m= on our own subcircuits gives every copy one mismatch draw, and ngspice can drop it
silently, so the loads are kept as repeated instances; the m=14 cell also had to copy the bitcell's sizes by hand,
since signoff's netlist defines bitcell twice and ngspice refuses m= on it. The two kit-cell swaps and the ninth
halving alone save about a tenth of a run, which leaves the aim as far off. The aim stays open, at 46 to 48 s a run
at tt on a lightly loaded machine, from `signoff sim signoff/sram.toml sense --corner tt --samples 2` on commit
59a7025.

Offsets of today's bench for that check, at tt (`signoff sim signoff/sram.toml sense --corner tt --samples 5`, made
before commit 1cd4853 on the tree that it commits):

| draw | offset_mv | split_one_mv | split_zero_mv |
|---|---|---|---|
| 1 | 15.227 | 374.24 | 395.25 |
| 2 | 8.196 | 357.04 | 351.11 |
| 3 | -2.937 | 392.27 | 380.49 |
| 4 | -10.359 | 365.74 | 372.20 |
| 5 | 5.266 | 355.67 | 346.39 |

A third attempt ran the ten decisions of the search in one transient, so that the circuit settles from zero only
once. sense_start rises, the run stops when either output of the amplifier passes half supply or 1.1 ns after sae,
and the control loop sets the next levels, drops sense_start and raises it again 0.6 ns plus the sae delay later
(ngspice's stop, alter and resume, with the PWL of sense_start altered in the stopped run). We ran it on draw 1 at
tt, in a copy of the final sign-off run's folder (the `.ci/run` of commit 9916d82) with only the control block
changed, against an unchanged copy, both beside three checkerboard runs:

| search | accepted points | Newton iterations | user CPU of the run | offset_mv |
|---|---|---|---|---|
| ten runs from zero | 1213 | 5558 | 54.9 s | 6.438 |
| one transient | 884 | 4634 | 46.2 s | 5.852 |

The reset between decisions costs most of what the settling from zero did, and each resume after a stepped source
takes extra iterations, so the search saved 17% of its iterations. The offset moved by 0.59 mV, more than the
0.5 mV the offsets must hold, because each decision now starts from the last one's latch state. Not taken.

Trapezoidal integration in place of Gear on the same bench (draws 1 to 3 at tt, in copies of the same run's folders
as they were and with the .option line changed)
took 22% less CPU, kept the offsets within 0.2 mV and raised the splits by 1.3 to 2.3 mV. That would leave the run
near 37 s and bring the split toward the 5 mV within which the sense and read benches must agree, so it was not
taken either.

After three recorded attempts the aim stays open at its best figure, 46 to 48 s a run at tt on a lightly loaded
machine. A run is about 8,500 Newton iterations of 957 devices, each device costing about 5 us an iteration. 25 s
needs close to half of either. The devices are the read path and its real loads, kept as repeated instances, and
the iterations are the reads that set the split and the ten decisions that set the offset to 0.2 mV.

### Sixth attempt: the loads as kit devices

The architecture (Replica-bitline timing option, its cost paragraph) allows a load to be lumped only as kit devices,
measured against the repeated instances. The bench now holds each set of repeated loads as one copy of the block's kit
devices with m set to the count: the 7 column muxes, sense amplifiers and output latches of slices 1 to 7, and the
row-15 cells of columns 2 to 15 as two cells of 7 (one holding 1, one holding 0). The copies are bench-local
subcircuits with the devices and sizes of the block files and m={copies} on each device; tests/test_sense_loads.py
holds them equal to the blocks and fails on a changed width, a swapped node, a missing multiplier and a missing copy.
The deck falls from 971 transistors to 623. The two flip-flops, column 1 and the precharge device stay as they were.

Runs made (`signoff sim signoff/sram.toml sense` on commit 97447af and on a copy with the loads lumped):

| run | repeated loads | lumped loads |
|---|---|---|
| ff_hot, 30 draws: split minus offset at 3 sigma, stored 1 / 0 (mV) | 278.43 / 257.96 | 278.09 / 257.18 |
| ff_hot without mismatch: interval of order_split_ready_sense_ff_hot (ns) | 0.0922 | 0.0921 |
| ss_cold without mismatch: split stored 1 / 0 (mV), wl_en to sae (ns) | 229.94 / 200.50, 0.7314 | 227.66 / 199.37, 0.7283 |
| the same at reltol 1e-5 in place of 1e-4 | 226.26 / 198.76, 0.7253 | 226.19 / 198.79, 0.7252 |
| ff_hot draw 1 by hand, both decks side by side on a loaded machine: user CPU (s) | 110.4 | 73.8 |
| tt draw 1 by hand, alone on the machine: user CPU (s) | 83.5 | 60.8 |

At the bench's reltol of 1e-4 the two forms differ by up to 2.3 mV and 3 ps at ss_cold; at 1e-5 they agree within
0.07 mV and 0.1 ps. So the lumped loads are the repeated ones electrically, and the differences at 1e-4 are the
bench's own step error, which is up to 3.7 mV of split at ss_cold (229.94 against 226.26 mV with the loads
repeated). The offsets of draws 1 and 2 at tt and of the run without mismatch at ss_cold were the same in both
forms; the run without mismatch at tt moved by one step of the search (0.20 mV), and at ff_hot the run without
mismatch and draw 1 moved by 0.39 and 0.59 mV. The search holds the data lines at the common mode that the reads
give, and that moved by about 1 mV with the reads' step error (1.0748 against 1.0759 V at tt). A run takes a quarter
to a third less CPU: 61 s at tt alone on this machine on 2026-12-30, still above the aim of 25 s. Taken. In the
whole `.ci/run` of commit c34fa1c the 151 sense runs took 0.8 to 1.5 minutes each and 171.4 CPU minutes, against 1.3
to 2.4 and 247.0 with the loads repeated in the run of commit 00ab72e, and their 3-sigma margins at each corner came
within 1.6 mV of that run's (Sign-off cost, The run of commit c34fa1c).
The model's read-path block (benches/model/read_path.sp) still repeats its loads; it runs twice a sign-off.

## Output loads

The whole-macro fixture loaded each dout with a sg13g2_dfrbp_1 (34 transistors). Only its D pin loads the output,
so we looked in the typical Liberty (1.20 V, 25 C) for kit cells with an input within 10% of that pin's 1.550 fF:

| cell | pin | capacitance | against D of sg13g2_dfrbp_1 | transistors |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | D | 1.550 fF | | 34 |
| sg13g2_dfrbp_2 | D | 1.553 fF | +0.2% | |
| sg13g2_dfrbpq_1 | D | 1.420 fF | -8.4% | 32 |
| sg13g2_dfrbpq_2 | D | 1.423 fF | -8.1% | |
| sg13g2_dlygate4sd1_1 | A | 1.486 fF | -4.1% | 8 |
| sg13g2_dlygate4sd2_1 | A | 1.483 fF | -4.3% | 8 |
| sg13g2_dlygate4sd3_1 | A | 1.502 fF | -3.1% | 8 |

The three delay gates tie at 8 transistors, and sg13g2_dlygate4sd3_1 lies closest, so each output now drives one of
them, with the 5 fF of wire as before. The macro decks drop from 3,302 to 3,094 devices. The loads sit on their own
supply (vsup_bench), so the energy and standby figures do not include them. The sense bench keeps its sg13g2_dfrbp_1
on dout, since its cost is elsewhere.

## Crossings

`make crossings` runs the read, write and rnm benches once (rnm without mismatch) and the sense bench with 2
mismatch draws at the corners that the ranges allow and CI does not cover. They are defined in
signoff/crossings.toml, which includes the macro's configuration and so its locked limits, and judges the same rows.
The first three keep each process with its own wire corner, as ss_cold and ff_hot do.

| corner | process | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 70 C | wcs |
| ff_low_hot | ff | 1.08 V | 70 C | bcs |
| ff_cold | ff | 1.32 V | 0 C | bcs |
| ss_cold_bcs | ss | 1.08 V | 0 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 70 C | wcs |

We ran every case once, with the whole-macro settings above, before commit 1cd4853 and on the tree that it commits.
The runs are the target's commands split by bench, each on one core: `signoff sim signoff/crossings.toml BENCH
--corner ss_hot,ff_low_hot,ff_cold,ss_cold_bcs,ff_hot_wcs`, with `--samples 0` for read, write and rnm and
`--samples 2` for sense. All figures come from the schematic.

| figure | ss_hot | ff_low_hot | ff_cold | ss_cold_bcs | ff_hot_wcs | limit |
|---|---|---|---|---|---|---|
| read access_ns | 2.032 | 1.308 | 0.873 | 2.000 | 0.929 | at most 5.0 |
| read split_a30_one_mv | 300.4 | 384.6 | 463.2 | 321.6 | 424.1 | |
| read split_a30_zero_mv | 297.9 | 383.6 | 459.2 | 312.4 | 422.1 | |
| read bits_correct | 32 | 32 | 32 | 32 | 32 | |
| read split_ready_ns | 0.171 | 0.151 | 0.105 | 0.158 | 0.112 | at least 0 |
| read precharge_off_ns | 0.424 | 0.275 | 0.181 | 0.421 | 0.193 | at least 0 |
| read address_settled_ns | 0.379 | 0.252 | 0.169 | 0.377 | 0.179 | at least 0 |
| write write_ns | 0.663 | 0.470 | 0.319 | 0.620 | 0.361 | at most 2.0 |
| write readback_bits | 16 | 16 | 16 | 16 | 16 | at least 16 |
| write write_data_settled_ns | 0.275 | 0.243 | 0.168 | 0.218 | 0.199 | at least 0 |
| write precharge_on_ns | 1.018 | 0.793 | 0.527 | 0.891 | 0.621 | at least 0 |
| rnm rnm_mv, no mismatch | 243.5 | 207.8 | 272.7 | 251.9 | 252.4 | |
| sense margin_mv, least of 2 draws | 267.8 | 354.9 | 427.7 | 280.9 | 394.5 | |
| sense margin_zero_mv, least of 2 draws | 279.5 | 360.2 | 434.3 | 295.6 | 397.6 | |
| sense offset_mv, 2 draws | 15.42, 9.37 | 15.42, 7.22 | 15.03, 6.44 | 15.23, 10.34 | 14.64, 5.07 | |

Every row that these runs judge met its limit at every crossing. The stretch row on read access (2.0 ns) was
missed at ss_hot with 2.032 ns, as at ss_cold, and gates nothing. The read noise margin row needs 30 draws, so rnm ran
once without mismatch and its figure is only printed. Two draws give the sense rows no real 3 sigma either. These
runs check the circuits at the crossings and say nothing of yield there. The checkerboard was not run at the
crossings.

### Crossings on the extracted core

`make crossings` ran again once the core was drawn, with the macro on the extracted core, at the commit that merged
it (build/crossings/macro and build/crossings/sense, 4 runs at a time while other runs shared the machine). These
runs used the read and sense benches as they were before the change described in Sense bench against the read
bench, whose stored-1 read of address 30 was the first sense enable after power-up.

| figure | ss_hot | ff_low_hot | ff_cold | ss_cold_bcs | ff_hot_wcs | limit |
|---|---|---|---|---|---|---|
| read access_ns | 2.047 | 1.318 | 0.878 | 2.011 | 0.935 | at most 5.0 |
| read split_a30_one_mv | 304.3 | 372.6 | 448.0 | 304.1 | 440.6 | |
| read split_a30_zero_mv | 273.4 | 345.3 | 413.0 | 265.8 | 410.8 | |
| read bits_correct | 32 | 32 | 32 | 32 | 32 | |
| read split_ready_ns | 0.155 | 0.126 | 0.097 | 0.140 | 0.107 | at least 0 |
| read precharge_off_ns | 0.431 | 0.282 | 0.186 | 0.427 | 0.200 | at least 0 |
| read address_settled_ns | 0.380 | 0.253 | 0.169 | 0.377 | 0.179 | at least 0 |
| write write_ns | 0.740 | 0.529 | 0.359 | 0.697 | 0.400 | at most 2.0 |
| write readback_bits | 16 | 16 | 16 | 16 | 16 | at least 16 |
| write write_data_settled_ns | 0.289 | 0.250 | 0.173 | 0.232 | 0.204 | at least 0 |
| write precharge_on_ns | 1.012 | 0.790 | 0.524 | 0.884 | 0.618 | at least 0 |
| rnm rnm_mv, no mismatch | 243.5 | 207.8 | 272.7 | 251.9 | 252.4 | |
| sense margin_mv, least of 2 draws | 251.3 | 328.2 | 397.2 | 245.7 | 392.0 | |
| sense margin_zero_mv, least of 2 draws | 289.8 | 368.7 | 440.7 | 284.5 | 436.8 | |

Every judged row met its limit again. The stretch row on read access was missed at ss_hot (2.047 ns) and
ss_cold_bcs (2.011 ns). The extracted core slowed the write by 0.04 to 0.08 ns, through the 9.5 fF that the drawn
we_en carries, and it opened a gap of 27 to 38 mV between the read bench's stored-1 and stored-0 splits, which the
schematic did not show (see Drawn core).

## CPU per bench

Device counts are the sg13_lv transistors of each deck as signoff writes it. The times are wall times of single-thread
runs, while other jobs shared the machine (a load of 5 to 12 on 8 cores), so they read high. Every run was made
before commit 1cd4853, on the tree that it commits. The checkerboard draw is the deck that signoff writes for it, run
alone. For the other rows the last column gives the arguments of `signoff sim` after the configuration, which is
signoff/sram.toml, or signoff/crossings.toml at the crossings, where CROSSINGS stands for
ss_hot,ff_low_hot,ff_cold,ss_cold_bcs,ff_hot_wcs.

| bench | devices | run | wall time | command |
|---|---|---|---|---|
| checkerboard | 3094 | ff_hot draw 1 | 52.8 min | deck run alone |
| read | 3094 | tt, ss_cold | 4.3, 4.1 min | `read --corner tt,ss_cold` |
| read | 3094 | five crossings | 3.5 to 4.0 min | `read --corner CROSSINGS --samples 0` |
| write | 3094 | tt, ss_cold | 3.0, 2.9 min | `write --corner tt,ss_cold` |
| write | 3094 | five crossings | 2.3 to 2.7 min | `write --corner CROSSINGS --samples 0` |
| energy | 3094 | tt | 4.0 min | `energy standby --corner tt` |
| standby | 3094 | tt | 1.1 min | `energy standby --corner tt` |
| sense | 945 | tt, ss_cold, no mismatch | 52 s, 53 s | `sense --corner tt,ss_cold --samples 0` |
| sense | 945 | 5 draws at tt | 47 to 54 s | `sense --corner tt --samples 5` |
| sense | 945 | 10 draws at the crossings | 43 to 62 s | `sense --corner CROSSINGS --samples 2` |
| rnm | 12 | five crossings | about 1 s | `rnm --corner CROSSINGS --samples 0` |

A checkerboard run at tt was started beside these but its result was lost when the machine stopped; the CPU
table of the README takes every bench's time from the run folders of the final sign-off run. The folders of the
runs in this table were not kept.

The reference settings cost 2.8 to 2.9 times the chosen ones on the read and write benches, and 2.9 to 3.8 times on the sense bench.

## Drawn core

sram_core holds what the read and write of address 30, bit 0 pass through: column 0 of slice 0 (16 cells, precharge
and equaliser), the column mux, sense amplifier and write driver of slice 0, the dec_final and wl_driver of row 15,
and the precharge driver. The gdstk scripts in layout/ draw each block and place and wire them. The generator draws
its three drivers (generator/draw.py) from the finger counts, contacts and Metal1 widths that drivers.py computes.

| block | drawn, um |
|---|---|
| bitcell | 3.39 x 1.19 |
| column (16 cells, precharge) | 3.39 x 25.34 |
| colmux | 3.39 x 6.56 |
| sense_amp | 4.60 x 7.63 |
| write_driver | 15.29 x 8.40 |
| wl_driver | 5.96 x 10.21 |
| precharge_driver | 6.47 x 13.03 |
| dec_final | 2.12 x 4.94 |
| sram_core | 28.02 x 59.90 (1678 um2) |

The drawn bitcell is 3.39 um wide and 1.19 um tall, against the 2.4 x 2.0 um of the floorplan estimate. It is a thin
cell, point-symmetric about its centre, with each half's access and pull-down devices on one NMOS stack at the outer
edge and both pull-ups in a shared NWell stripe, so the two inverters sit side by side. The wordline is therefore 41% longer and the bitline 40% shorter than estimated. Every undrawn
wire now takes the drawn pitch at 0.2 fF/um, and the generator sizes the wordline and precharge drivers for 16
columns of 3.39 um and the write driver for 16 cells of 1.19 um plus the data line. The wl_driver went to 2.70/5.40
um, the precharge driver to 3.50/7.00 um, and the write driver's pull-downs to 1.60 um in one finger.

### Nets at the core's edge

A net that leaves the core keeps its undrawn run as cparasitic at the top, in the sense bench and in core_write.

| net | undrawn run | load |
|---|---|---|
| wl15 | 15 columns of 3.39 um | 0.678 fF a column, in column_wires (14 columns lumped in the sense bench, 9.49 fF) |
| pre_n | 15 columns of 3.39 um | 10.17 fF |
| cs0, cs0_n, cs1, cs1_n | 15 columns of 3.39 um | 10.17 fF each, inside col_select |
| bl1_0, blb1_0 | one column into the mux | 0.68 fF each |
| sae | 100 um to the eight sense amplifiers | 20 fF |
| dl, dl_n of slices 1 to 7 | 15 um from the mux to the sense amplifier | 3 fF each, in slice.sp |

### Checks on the layout

- The kit's DRC deck (run_drc.py without density) finds 0 errors, and signoff's drc check passes.
- LVS matches. signoff's item reports 149 devices and 36 ports, netgen's summary lists 185 devices on both sides,
  and the schematic has 157 transistor instances. We have not traced how each tool counts.
- Capacitance-only extraction gives 543 capacitors and 136.1 fF of wiring (signoff figure sram_core.wiring_fF).
  The largest nets are we_en 9.47 fF, d 8.34 fF, bl 7.38 fF, blb 7.21 fF, dl_n 6.29 fF, dl 5.80 fF, pre_n 5.07 fF,
  wl15 4.77 fF and sae 4.24 fF.
- layout/rules.py measures LU.b and the wide-metal spacing on the same GDS. The farthest N+ point from a substrate
  tie is 8.27 um, and the smallest space beside a wide Metal1 line is 0.220 um, exactly at the rule.

### Failures met while drawing

- **Paths into the extracted core not renamed.** signoff renames an extracted cell's inner nets (x1.n becomes x1_n)
  only on paths that start at an instance of that cell in the deck. The macro decks reached the core through the
  top subcircuit, so their probes into the core found nothing. Fix: top.py also types out sram32x8_flat.sp, the
  top's blocks at deck level, and the whole-macro fixture includes it, so the core is xcore in every deck.
- **Kit DRC misses a wide-line space.** Two 0.8 um Metal2 lines 0.22 um apart pass the kit's deck, which flags a
  0.5 um line beside a 0.2 um line at the same space. The own rule script does flag the first case, and the planted
  layout fault (a Metal2 strap moved to 0.22 um of the narrow dl_n riser) is the case that both catch.
- **Device read as too narrow.** A 0.30 um finger, exactly a contact and its two enclosures, came out a little
  narrower in floating point and was drawn with the dogbone contact of a narrow device. The comparison now allows
  1e-6 um.

### The macro on the extracted core

Every figure in this table is on the extracted core, without mismatch. The read rows come from `signoff sim
signoff/sram.toml read --corner tt` and the same at ss_cold on commit 8c66c34, on the macro with the read and sense
benches in their final form (see Sense bench against the read bench). The core_write row comes from the run in
build/signoff/sram_core.

| bench | corner | figure | value |
|---|---|---|---|
| read | tt | access_ns | 1.288 |
| read | tt | split_a30_one_mv, split_a30_zero_mv | 379.2, 349.0 |
| read | ss_cold | access_ns | 2.023 |
| read | ss_cold | split_a30_one_mv, split_a30_zero_mv | 292.6, 264.2 |
| core_write | tt, ss_cold, ff_hot, sf_cold, fs_hot | write_ns | 0.073, 0.115, 0.056, 0.104, 0.076 |

core_write on the schematic core gave 0.064 ns at tt. The extracted core adds 9.5 fF on we_en and 8.3 fF on d.

### Extracted capacitance 10% high

Magic's capacitors come from the nominal wire corner, while the undrawn cparasitic follows the corner. To see what
a 10% error in the extracted wiring costs, every one of the 543 capacitors of the extracted core was scaled by 1.1 in
a copy of the ss_cold run folder, and ngspice ran the same deck once more, outside CI.

| bench at ss_cold | nominal extraction | capacitors x 1.1 | change |
|---|---|---|---|
| read, split_a30_one_mv | 292.6 | 275.7 | -16.8 mV |
| read, split_a30_zero_mv | 264.1 | 245.5 | -18.7 mV |
| read, access_ns | 2.023 | 2.024 | +0.001 ns |
| sense, split_one_mv | 293.5 | 276.7 | -16.8 mV |
| sense, split_zero_mv | 265.5 | 246.1 | -19.4 mV |

The nominal runs are `signoff sim signoff/sram.toml read --corner ss_cold` and `signoff sim signoff/sram.toml sense
--corner ss_cold --samples 0` on commit 8c66c34, with both benches in their final form, and the scaled runs are
copies of their folders. The split falls by about 6%, nearly in proportion, because the extracted wire is more than
half of the data-line load. The access time hardly moves, since sae is timed by the delay chain and not by the split.

### Sense bench against the read bench

On the extracted core the sense bench first gave 286.75 and 280.46 mV at ss_cold (stored 1 and 0), against the
read bench's 301.69 and 264.15 mV. At sae the discharging side agreed within 1 mV in both benches (dl 0.851 V,
bl0 0.76 V), and the side that should stay high was 17 mV lower in the read bench (dl_n 1.115 against 1.132 V).
The runs were made before the fix below, on the read and sense decks of commit 6086771 and on copies of them
changed for each cause, and every figure below is at ss_cold on the extracted core unless it says tt.

- **The other column of the pair.** Address 31 shares bit 0's data lines and, in the read bench, always holds the
  opposite of address 30. In the stored-0 read its blb1 falls to 0.37 V by sae, and the drawn core couples blb1 to
  dl_n with 0.54 fF (bl1 to dl with 0.27 fF), so the data line that should stay high is dragged down. The sense
  bench's checkerboard left address 31 at 0 for both reads. With that cell at 1 the stored-0 split went from 285.2
  to 264.0 mV.
- **Edges of wl_en and sense_start.** The sense bench drove them from sg13g2_buf_2, the controller from
  sg13g2_buf_4. The slower edges put the wordline 28 ps and sae 23 ps later, and cost 4.6 and 4.8 mV.
- **The first read from the operating point.** The row-15 decoder has a floating node between two series PMOS. From
  the operating point it sits at 1.04 V, after any access at 1.28 V, so the sense bench's first wordline came 7 ps
  late. Every read in the macro follows an earlier access of row 15.
- **bl1 and blb1 wire.** The macro has 0.68 fF on each, the sense bench had none (0.5 and 1.5 mV).

The read bench had the opposite fault. Its stored-1 read of address 30 was the macro's first sense enable since
power-up, and the load gates on the dummy sense line have the same kind of floating node (0.57 V from the operating
point with rshunt, 1.26 V after any sense enable). sense_track_n then fell in 219 ps in place of 196 ps, and sae
came 11 to 13 ps later than in any later read, which added about 10 mV to that split. With those nodes preset to
1.257 V the read bench gave 291.93 mV for stored 1.

Fix: both benches now read address 30 only after an earlier sense enable. The read bench starts with a write and a
read of address 31, whose access time still counts, so the slower first read after power-up stays in read_access.
The sense bench runs bit 0 in the same order (read address 31 holding 0, read address 30 holding 1, write 0 to it and
1 to address 31, read it again), with the column select driven from a0, buf_4 on wl_en and sense_start, and the
bl1/blb1 wire. Its figures are taken at the second and third sae, and its offset search is unchanged (the offset of
the sample tried stayed at -1.5695 mV). A sense run costs about 45% more (57 s against 39 s on the same busy
machine), and a read run 10 ns more of simulated time.

| run | ss_cold, stored 1 / 0 | tt, stored 1 / 0 |
|---|---|---|
| read bench before, extracted core | 301.69 / 264.15 | 381.36 / 349.02 |
| sense bench before, extracted core | 286.75 / 280.46 | 370.30 / 368.48 |
| read bench after, extracted core | 292.55 / 264.15 | 379.18 / 349.02 |
| sense bench after, extracted core | 293.53 / 265.47 | 377.29 / 347.12 |
| read bench after, schematic core | 421.05 / 421.16 | |
| sense bench after, schematic core | 420.61 / 421.97 | |

The runs after the fix are `signoff sim signoff/sram.toml read --corner tt` and `signoff sim signoff/sram.toml sense
--corner tt --samples 0`, the same at ss_cold, on commit 8c66c34, and with `--schematic` at ss_cold for the
schematic core, all without mismatch. The benches now agree within 1.9 mV, and within 1.3 mV at ss_cold on both the
extracted and the schematic core. The schematic core carries no wire inside it, since its wires now come only from
the extraction, so its splits are about 130 mV larger.

## Sign-off cost

The final `.ci/run` of this step, in a clean clone at the commit that recorded the second attempt on the sense bench,
took 740.5 CPU minutes and 104.4 minutes of wall time on 8 cores (`/usr/bin/time` around the whole run). It ended
SIGNOFF PASS for the core and SIGNOFF OPEN for the macro. The budget is 600 CPU minutes and 100 minutes, so both stay
open. The 11 checkerboard runs take 556 CPU minutes, at 49 to 53 minutes each with every core busy, against 29 to 34
minutes before chgtol was cut. The 150 sense runs take 144. Measures taken so far:

- Output loads as delay gates, 208 fewer devices a whole-macro deck (Output loads).
- Two attempts on the sense bench (Sense bench cost). Neither was taken.
- The trapezoidal rule on the checkerboard (third attempt below), which stopped two runs, and with a 1 nS shunt
  beside it (fourth attempt below), which stopped one. The checkerboard stays on Gear.
- The trapezoidal rule on the sense bench (fourth attempt below), taken: 21 to 29% less CPU a run.
- The o21ai's inputs exchanged under the trapezoidal rule (fifth attempt below), which stopped the trapezoidal
  checkerboard sooner; not taken. Taken in the same attempt: the views and the layout built side by side and the
  core's sign-off, unit tests and rule check run beside the macro's sign-off, and the delay-chain fault judged on
  one sense run in place of one read run.
- Gear at trtol 30 on the checkerboard, alone and with a 0.01 fF shunt on every node (sixth attempt below): about
  half the Newton iterations at the same 1 fC floor, but runs stopped, so not taken. The node named in every stop
  turned out to be only the first node of sram_ctrl in ngspice's numbering.
- Gear at trtol 30 with step windows, a breakpoint every 0.1 ns while the sense amplifiers fire (sixth attempt
  below), taken: 40% fewer Newton iterations than trtol 7, and all eleven runs ended with every bit right.

- Step windows after the reads alone, and the trapezoidal rule on the write bench with a drawn core in every slice
  (Step windows on the reads alone), taken: 17 to 18% fewer checkerboard time points. Windows of each supply's own
  corners stopped a draw and were not taken.

- The Newton limit, abstol and the integration order on the checkerboard, and trtol 15 and 30 on the write bench with
  a drawn core in every slice (Cost of a time point): none taken. The whole run of commit b280862 then took 151
  minutes, its first eight checkerboard runs 58 to 64 minutes each against 41 to 44 for the same decks the evening
  before (The run of commit b280862).
- The spacing of the step windows, the operating point's settings and the Newton tolerances on the checkerboard
  (Cost of a time point): none taken. The whole run of commit 00ab72e, on the same decks, took 157 minutes (The run
  of commit 00ab72e).

- The sense bench's loads lumped as kit devices (Sense bench cost, Sixth attempt), taken: in the whole run of commit
  c34fa1c the sense runs took 171.4 CPU minutes against 247.0, but the checkerboard runs took longer on that day's
  machine and the whole run 171.8 minutes (The run of commit c34fa1c).

- No cut: the whole run of commit 0e5f0cd, on the decks of commit c34fa1c, took 108.5 minutes and 826.4 CPU minutes
  on 2026-12-31, within CI's 120 minutes on that day's machine (The run of commit 0e5f0cd).

A third attempt has to cut the checkerboard's time points or devices without a looser step control on the cells.
The 8 runs that start together set the first 40 to 65 minutes, as the machine goes, and the last 3 as many again.

### The run of commit df48433

With the wordline ended at sense, the whole `.ci/run` in a fresh clone (shared/ beside it, an empty HOME, CI=true,
`time bash .ci/run`) took 72.96 minutes of wall time and 550.3 CPU minutes (548.8 user, 1.5 system) on 8 cores.
The run of commit 58c11a6 before the change took 124.4 minutes and 933.8 CPU minutes. The checkerboard runs of the
first wave took 33 to 35 minutes each, against 56.3 to 61.7 before, on the same deck and windows. Both figures are
inside the budget of 600 CPU minutes and 100 minutes. We did not measure which part of the circuit change
saves the time points. A likely candidate is the selected data lines and the latch, which no longer fall to 0 V
after sae, but it was not checked.

The run ended with sram_core at SIGNOFF PASS. For the macro, every spec row passed (24 of 24 items) and every planted
fault was caught (3 of 3), but the rebuilt check failed: benches/stimulus/checkerboard_steps.sp differed from the
file built from the new sae table, as "With the wordline ended at sense" explains. So the macro ended SIGNOFF FAIL.
After the run the tail went to 0.6 ns, and the file that benches/sequences.py now writes equals the committed one
byte for byte (commit 83afde7). The decks the run simulated are unchanged by that commit.

**A failure met: the run folder lost.** To check the rebuilt item after the fix we started `signoff run
signoff/sram.toml --only rebuilt` in the same clone. signoff empties build/signoff/sram before it runs, so the
macro's run folder of the whole run, with every bench's figures, was lost. Only the run's printed log and the
checkerboard figures copied out before it remain. Cause: a partial run in the folder of a whole run. Fix: partial
runs go to a clone of their own. The figures of the README and the datasheet come from single-bench runs of the same
decks and circuits (named where they stand).

### The run of commit 5901eaa

With we_en's kept buffer, the write driver's wiring in every slice, the write bench with a drawn core in every slice
and the clock tree held, the whole `.ci/run` in a fresh clone with nothing beside it (empty HOME, CI=true, `time bash
.ci/run`) took 129.1 minutes of wall time and 975.5 CPU minutes (972.6 user, 2.8 system) on 8 cores. sram_core ended
SIGNOFF PASS. For the macro the rebuilt check passed 24 of 24 items and every spec row was met (28 of 28 items), but
the fault check ended in an error, so the macro ended SIGNOFF FAIL.

Time a run, from each deck to the end of its log:

| bench | runs | time a run | CPU minutes |
|---|---|---|---|
| checkerboard | 11 | 49.7 to 56.5 min | 581.8 |
| sense | 151 | 0.7 to 1.5 min | 151.4 |
| write with a drawn core in every slice | 13 | 9.8 to 11.8 min | 142.4 |
| read | 5 | 9.2 to 9.5 min | 46.6 |
| write | 5 | 3.8 to 4.4 min | 20.6 |
| model | 2 | 5.7 to 5.9 min | 11.7 |
| energy | 1 | 9.5 min | 9.5 |
| standby, flow, rnm, logic | 153 | | 3.2 |

The first eight checkerboard runs ended 50 to 56 minutes after they started, the last three 49 to 50 minutes later,
106 minutes into the run. The write runs with a drawn core started only after the 151 sense runs, and the last of
them ended 129 minutes into the run. By the timeline, without them the run would have ended near 110 minutes,
inside CI's 120 but not inside the architecture's 100; that run was not made. On the same deck the run of commit df48433 took 33 to 35 minutes a checkerboard run;
the checkerboard decks of the two runs differ only in the write driver's wiring on we_en and d and in the controller
(The controller's clock tree, where the tt draw takes the same number of steps on either controller). We did not
find where the rest of the difference comes from, and a run of the df48433 deck on this machine was not made. The
time stays open (open list, ci_time). A write bench that writes 300 draws of each value for much less than 142 CPU
minutes, for example one column built from the drawn blocks in many mismatch copies driven as the macro drives it,
is not built.

**A failure met: a fault patch that no longer applied.** The logic fault pre_n_without_clk_late is a patch of
rtl/sram_ctrl.sv whose context still held we_en's old assignment, which commit 5742aba had changed, so patch
refused it and signoff reported an error in place of a caught fault. No test applied the patches. Fix: the patch
is made again against the present controller, and tests/test_fault_patches.py dry-runs every patch of tests/faults
against the tree with no fuzz and no offset, so a moved context fails the unit tests. On a copy of the tree
with the mended patch applied, benches/logic.py (the sequencer bench the fault aims at) gives 320 failed checks,
against 0 on the tree itself. `signoff run signoff/sram.toml --only faults` starts with a clean run of the whole
specification, checkerboard included, so it was started and ended after 11 minutes, and the sign-off's fault check
on the mended patch has not been run.

### Step windows on the reads alone

**Where the time went.** The run of commit 5901eaa and the run of commit df48433 simulated checkerboard decks that
differ only in the write driver's wiring and the controller, yet took 49.7 to 56.5 and 33 to 35 minutes a run. On
this machine (2026-12-28) we ran the first 80 ns of both tt decks as signoff writes them (df48433's written by
`signoff sim` in a worktree of that commit), one thread each, side by side: 7,201 Newton iterations in 235 s for the
deck of commit df48433 and 7,309 in 244 s for that of commit 5901eaa. A step costs the same in both, and the
whole-deck runs of the earlier diagnosis took as many steps on either controller (The controller's clock tree), so
the longer runs come from a slower machine, not from the circuit: about 30 ms a Newton iteration here, against about
16 ms in the run of commit df48433 if its runs took as many iterations as the whole runs of that diagnosis (123,000
to 130,000); its folder was lost, so that count is not known. signoff runs each ngspice with one thread
(OMP_NUM_THREADS=1 and num_threads=1 in its .spiceinit); eight 80 ns runs of different draws side by side took 201
to 231 s each with one thread and 417 to 432 s each with two, so one thread is right for a full machine. On such a
machine the sign-off needs its CPU time cut, not its threads.

**Writes.** A write fires no sae (it stays below 16 mV in the writes of the tt run of commit 5901eaa), yet every
rising edge had a window. The tt deck of that run to 170 ns (the first sixteen writes), two runs side by side with
two threads each:

| deck to 170 ns | Newton iterations | time points | transient seconds |
|---|---|---|---|
| windows after every edge (as run) | 15,946 | 3,953 | 295.5 |
| no windows | 12,369 | 2,691 | 227.7 |

Over the 64 writes of a run that is about 14,000 iterations of about 125,000. The writes had run at trtol 30 without
windows before: over 300 ns of writes of ff_hot draw 2 every cell crossed mid-rail as often as at trtol 7 and its
largest excursion stayed within 9 mV of trtol 7's (Sixth attempt), and every stop at trtol 30 came in a read. So the
windows now follow only the edges of the 64 reads.

**Reads, windows of each supply (tried, not kept).** The window spans the sae times of all five corners, 0.8 to 2.6
ns. A deck does not know its corner, but it knows its supply, and the specification's corners have three: 1.32 V
(ff_hot), 1.2 V (tt) and 1.08 V (ss_cold, sf_cold, fs_hot). benches/sequences.py read each corner's vdd from the
specification's corner list and wrote one breakpoint source for each supply under `.if (abs(vdd - V) < 0.001)`, each
with the window of its own corners by the same rule (0.2 ns before the earliest sae, 0.6 ns after the latest): 0.8
to 1.7 ns at 1.32 V, 1.1 to 2.0 ns at 1.2 V and 1.4 to 2.6 ns at 1.08 V, 10, 10 and 13 breakpoints where there were
19. signoff kept the `.if` lines and ngspice took the 1.32 V branch in the ff_hot deck (its expanded listing). That
was commit 071f946, and its whole `.ci/run` (clean clone with shared/ beside it, empty HOME, started 21:11) was
ended by us after 53 minutes:
- tt draw 2 stopped with a time step too small at 491.368 ns, naming xctrl.x3.net3, the first node of sram_ctrl.
  That is 1.368 ns after the edge of a read, inside the new window of 1.1 to 2.0 ns, as sae rose.
- ff_hot draw 2 ended with 512 bits and no output moving in a write, in 50.5 minutes with 20,296 accepted time
  points. Its run in the `.ci/run` of commit 5901eaa took 50.3 minutes with 27,635. The same machine took as long for
  27% fewer points that evening.
- The other nine were ended by us while running.

A stop at trtol 30 can follow any change in the steps before it, and this change moved the steps of every read.
Every supply keeps the window of all five corners.

**What is run now (commit e4e7975).** The windows follow the edges of the 64 reads alone, with the read window of
every earlier run, 0.8 to 2.6 ns. The write bench with a drawn core in every slice takes the trapezoidal rule at the
write bench's tolerances. Both were run at the sign-off's draws with `signoff sim signoff/sram.toml checkerboard
write_mismatch -j 8` (decks line for line those of the sign-off's runs of commit 5901eaa but for the windows and the
.option line), 24 runs in 78 minutes on the 8 cores, started at 22:05:

| bench | runs | result | time a run |
|---|---|---|---|
| checkerboard, first wave (tt, its 2 draws, ss_cold, ff_hot and sf_cold draw 1) | 8 | 512 bits, no output moving in a write, in every run | 41.0 to 43.8 min, 8 at once |
| checkerboard, second wave (sf_cold draw 2, fs_hot draws) | 3 | the same | 35.6 to 35.9 min, beside the write runs |
| write with a drawn core in every slice, trapezoidal | 13 | 0 cells unwritten in every run; slowest writes within 5.1 ps of the same draws under Gear in the run of commit 5901eaa (0.585 against 0.589 ns at ss_cold, 0.513 against 0.514 ns at sf_cold) | 5.5 to 6.2 min, beside 3 checkerboard runs |

The checkerboard runs took 17 to 18% fewer accepted time points than the same draws in the run of commit 5901eaa
(22,627 against 27,633 at tt, 22,491 against 27,164 at ss_cold draw 1), and the first wave ended in 41 to 44 minutes
against 50 to 56. The slowest access of each draw moved by at most 0.14 ps (ss_cold draw 1 2.40898 against 2.40902
ns, tt 1.58985 ns in both). The trapezoidal write runs are not timed against Gear under the same load here; the
earlier pair of runs gave a quarter less CPU (Write enable behind the wordline, Integration settings of the bench).

A list schedule of the run of commit 5901eaa on 8 cores, with each run's measured time, gives 122.6 minutes for the
spec check against 125.7 measured. With the checkerboard runs at 0.8 of those times and the write runs at 8.4
minutes it gives 102.9 minutes, so the whole `.ci/run` would take about 110 minutes on a machine as fast as that of
the run of commit 5901eaa, and over 120 on one a quarter slower, as the ff_hot draw above suggests this machine was in the evening. No whole run
has been made on commit e4e7975: the one `.ci/run` of this session went to commit 071f946 above. The sign-off time
stays on the open list (ci_time).

Stop rate: six further runs on commit e4e7975 with a seed the sign-off does not use (`signoff sim signoff/sram.toml
checkerboard --corner ss_cold,fs_hot --samples 2 --seed 15 -j 7`, nominal and draws 150001 and 150002 at each) read
512 bits with no output moving in a write, none stopped.

### The run of commit b280862

The whole `.ci/run` of commit b280862 (2026-12-29, fresh clone with the shared documents beside it, empty HOME,
CI=true, `time bash .ci/run`) ended SIGNOFF PASS for sram_core and for the macro: the rebuilt check passed 24 of 24
items, every spec row was met (28 of 28 items, "function is 512 in every sample", "dout_hold is 0 in every sample",
"write_drawn_slices is 0 in every sample") and every planted fault was caught (3 of 3, the remade logic patch among
them). It took 151.0 minutes of wall time and 1166.8 CPU minutes (1163.7 user, 3.1 system) on 8 cores, past CI's
120 minutes. The decks and circuits are those of the `signoff sim` runs of commit e4e7975 above, and every figure of
the checkerboard and of the write bench with a drawn core in every slice came out the same (slowest access 2.40898
ns at ss_cold draw 1, 1.58985 ns at tt); the corner table printed from this run's folder equals the datasheet's, and
the plots redrawn from it equal the committed ones pixel for pixel. Times from each deck to the end of its log:

| bench | runs | time a run | CPU minutes |
|---|---|---|---|
| checkerboard | 11 | 58.2 to 64.5 min | 670.1 |
| sense | 151 | 1.2 to 2.1 min | 212.4 |
| write with a drawn core in every slice | 13 | 9.4 to 13.1 min | 140.6 |
| read | 5 | 11.3 to 12.5 min | 60.7 |
| write | 5 | 5.2 to 6.0 min | 28.4 |
| model | 2 | 10.9 to 11.3 min | 22.3 |
| energy | 1 | 16.3 min | 16.3 |
| standby, flow, rnm, logic | 153 | | 5.4 |

The eight checkerboard runs that started together took 58.2 to 64.5 minutes, where the same decks took 41.0 to 43.8
minutes on 2026-12-28 evening. The first 80 ns of the tt deck cost 39 ms a Newton iteration on this machine with five
other runs beside it (Cost of a time point), against 33 ms for the deck of commit 5901eaa with one beside it on
2026-12-28 (Step windows on the reads alone). Where the difference lies was not found: eight copies of a short deck side
by side cost each about a tenth more than one alone (Cost of a time point). Each such run holds about 287 MB, the sense
runs about 87 MB. The last three checkerboard runs ended about 124 minutes in, the sense runs ran beside them, and the
write runs with a drawn core in every slice ended last, about 149 minutes in; the fault check then took 85 s. On such a
machine the eleven checkerboard runs alone take two waves of about an hour, so the sign-off cannot end inside CI's 120
minutes without a cheaper checkerboard run.

### The run of commit 00ab72e

Commit 00ab72e changes only the generators' code paths that type out the .ic, .save and wire-load lines, and the
write check's search for each cell's crossing; the decks and stimulus files it writes are byte-identical to those of
commit b280862. Its whole `.ci/run` (2026-12-29 evening, fresh clone with the shared documents beside it, empty HOME,
CI=true, `time bash .ci/run`) ended SIGNOFF PASS for sram_core and for the macro: rebuilt 24 of 24, spec 28 of 28,
faults 3 of 3, and the unit tests 244 passed. It took 157.4 minutes of wall time and 1211.6 CPU minutes (1208.4 user,
3.2 system). Every figure came out as in the run of commit b280862: the corner table printed from its folder equals
the datasheet's, and the plots drawn from it equal the committed ones pixel for pixel (their PNG time stamps differ).

| bench | runs | time a run | CPU minutes |
|---|---|---|---|
| checkerboard | 11 | 57.8 to 65.3 min | 676.3 |
| sense | 151 | 1.3 to 2.4 min | 247.0 |
| write with a drawn core in every slice | 13 | 10.5 to 11.8 min | 143.5 |
| read | 5 | 11.9 to 12.7 min | 62.3 |
| write | 5 | 5.6 to 6.2 min | 29.9 |
| model | 2 | 10.0 to 10.5 min | 20.5 |
| energy | 1 | 15.5 min | 15.5 |
| standby, flow, rnm, logic | 153 | | 5.2 |

The first eight checkerboard runs ended 61 to 66 minutes into the run and the last three about 127 minutes in; the
write runs with a drawn core in every slice started about 131 minutes in, after the sense runs, and the last ended
about 156 minutes in. The short-deck measurements of Cost of a time point were made on the same evening, before this
run.

### The run of commit c34fa1c

Commit c34fa1c holds the decks of commit 00ab72e with the sense bench's loads lumped (Sense bench cost, Sixth
attempt). Its whole `.ci/run` (2026-12-30, started 14:59, fresh clone with the shared documents beside it, empty HOME,
CI=true, `time bash .ci/run`) ended SIGNOFF PASS for sram_core and for the macro: rebuilt 24 of 24, spec 28 of 28,
faults 3 of 3, and the unit tests 253 passed. It took 171.8 minutes of wall time and 1256.0 CPU minutes (1252.8 user,
3.2 system). For its first 30 minutes a `make` in a fresh clone with an empty HOME and a `make` in the working tree ran
beside it (each to its read bench at tt, 23.3 and 23.7 CPU minutes), so about 47 of the 8 cores' minutes went to
them in that time.

| bench | runs | time a run | CPU minutes |
|---|---|---|---|
| checkerboard | 11 | 68.1 to 78.5 min | 809.7 |
| sense, loads lumped | 151 | 0.8 to 1.5 min | 171.4 |
| write with a drawn core in every slice | 13 | 11.4 to 13.2 min | 157.3 |
| read | 5 | 12.6 to 14.6 min | 68.9 |
| write | 5 | 5.9 to 6.3 min | 30.2 |
| model | 2 | 10.8 to 11.1 min | 21.9 |
| energy | 1 | 17.5 min | 17.5 |
| standby, rnm | 151 | | 3.5 |

The first eight checkerboard runs ended 74 to 82 minutes into the run and the last three about 146 minutes in; the
write runs with a drawn core in every slice started about 137 minutes in, after the sense runs, and the last ended
about 170 minutes in. On the same decks the checkerboard runs took 57.8 to 65.3 minutes in the run of commit 00ab72e
and 41.0 to 43.8 on 2026-12-28, and the read runs 11.9 to 12.7 against 12.6 to 14.6, so this day's machine was about
a fifth slower again, and the 76 CPU minutes that the lumped sense loads saved did not show in the total. What was
compared with the earlier runs: the corner table printed from this run's folder differs from the datasheet's (that
of the runs of commits b280862 and 00ab72e) only in the row of split minus offset (3-sigma margins within 1.6 mV at
every corner, ss_cold 165.3 and 145.5 mV against 163.7 and 145.3); of the plots drawn from it only the sense plot
differs; the spec table's worst figures and the model bench's figures at tt and ss_cold match those the documents
gave. The split-ready interval of the sense bench at ff_hot reads 0.0921 ns (0.0922 before). The other figures of
the run's folder were not compared one by one.

### The run of commit 0e5f0cd

Commit 0e5f0cd holds the decks and circuits of commit c34fa1c; the two commits between them change documents, one
plot and the open list. Its whole `.ci/run` (2026-12-31, started 02:58, fresh clone with the shared documents
beside it, empty HOME, CI=true, `/usr/bin/time -v bash .ci/run`, nothing else started on the machine until it ended)
ended SIGNOFF PASS for sram_core and for the macro: rebuilt 24 of 24, spec 28 of 28, faults 3 of 3, and the unit
tests 253 passed. It took 108.5 minutes of wall time and 826.4 CPU minutes (824.1 user, 2.4 system).

| bench | runs | time a run | CPU minutes |
|---|---|---|---|
| checkerboard | 11 | 40.2 to 52.2 min | 494.3 |
| sense, loads lumped | 151 | 0.6 to 1.3 min | 133.8 |
| write with a drawn core in every slice | 13 | 6.5 to 9.7 min | 94.9 |
| read | 5 | 8.3 to 9.1 min | 43.2 |
| write | 5 | 3.8 to 4.6 min | 21.8 |
| model | 2 | 7.8 and 8.2 min | 16.0 |
| energy | 1 | 12.2 min | 12.2 |
| standby, rnm | 151 | | 2.8 |

The macro's runs started 1.7 minutes in. The first eight checkerboard runs took 40.2 to 44.9 minutes and ended 41.8
to 46.6 minutes in; the last three started as those ended and took 51.1 to 52.2 minutes beside the read, write and
sense runs, ending 93.5 to 95.2 minutes in. The runs started in the order of the rows that use them, the locked rows
first (read from the start times of the run folders), so the write runs with a drawn core in every slice, whose rows
are the project's, started last, 86.5 to 100.8 minutes in, and the last ended 107.4 minutes in; the faults took 63 s
after them. The floor of a whole run is two checkerboard runs one after the other; here the total CPU over
8 cores, 103 minutes, lay above it.

On the same decks the checkerboard runs took 68.1 to 78.5 minutes on 2026-12-30 and the read runs 12.6 to 14.6,
against 40.2 to 52.2 and 8.3 to 9.1 here: the whole run took 1.58 times as long on that day's machine, and no deck
changed between the two runs. Before this run, the tt checkerboard deck cut at 370 ns (`rusage all`, four other
simulations on the machine) took 27,697 Newton iterations over 6,278 time points, of which 981 were rejected, against
27,300 and 6,191 for the same deck of commit 00ab72e cut at 365 ns (Cost of a time point).

What was compared: the corner table printed from this run's folder equals the datasheet's row for row; the plots
drawn from it (`make plots`) equal the committed ones pixel for pixel (ImageMagick's AE count 0 for each); the spec
table's worst figures and the model bench's figures at tt and ss_cold match those the documents gave. The other
figures of the run's folder were not compared one by one.

### Cost of a time point

On commit b280862 we ran the first 80 ns of the tt checkerboard deck as signoff writes it (a reset cycle and seven
writes), one thread, `rusage all` after the run, with four to five other simulations on the machine:

| .option line of the deck, plus | Newton iterations | time points | rejected | accepted | transient seconds |
|---|---|---|---|---|---|
| nothing (the deck) | 5,432 | 1,221 | 195 | 1,026 | 214 (198 of them in device load) |
| itl4=5 | 5,432 | 1,221 | 195 | 1,026 | 193 |
| itl4=20 | 5,432 | 1,221 | 195 | 1,026 | 218 |
| abstol=1e-10 | 5,408 | 1,220 | 193 | 1,027 | 220 |
| maxord=1 | 21,470 | 5,973 | 2,423 | 3,550 | 759 |

Device load takes 92% of the time, factor and solve 4%, so a run costs its transistors times its Newton iterations.
No step was cut by the Newton limit, and no option tried cut the 4.4 iterations a time point. The deck holds 3,394
sg13_lv transistors with the subcircuits flattened: 1,652 in slices 1 to 7, 878 in the routed controller, 192 in the
output latches, 157 in sram_core, 126 in the predecoder, 99 in column 1 of slice 0, 64 in the output loads, 68 in the
bench's input buffers, 60 each in the final decoder and the wordline drivers, 26 in col_select and 12 in the delay
chain. A write cycle takes 137 accepted points: 51 in the 1.5 ns after the rising edge, 66 in the 2 ns after the
falling edge, where the precharge returns, and about 20 in the rest. At 1,290 ns and about 22,600 accepted points a
run, the reads take about 215 points a cycle. We found no setting that cuts the points without a looser step on the
cells.

**The write bench with a drawn core in every slice, trtol (tried, not kept).** The sign-off's first two draws at
sf_cold (`signoff sim signoff/sram.toml write_mismatch --corner sf_cold --samples 2`), three copies of the tree side
by side, six runs at once on commit b280862:

| .option line | time a run | cells unwritten | slowest write, draws 1 and 2 |
|---|---|---|---|
| trapezoidal, reltol 1e-3, chgtol 1 fC (the bench) | about 11 min | 0 and 0 | 0.4993 and 0.5135 ns |
| the same with trtol 15 | about 7.3 min | 0 and 0 | 0.5155 and 0.5230 ns |
| the same with trtol 30 | draw 1 stopped | | draw 1: time step too small at 11.79 ns, at xctrl.x3.net3 |

trtol 15 would save about 25 CPU minutes of a whole run, but it moves the slowest write by up to 16 ps and each of
the thirteen draws would need its run again for the stop that trtol 30 showed, so the bench keeps its settings.

Those runs were made on 2026-12-30 (`signoff sim signoff/sram.toml write_mismatch` on copies of commit 97447af with
trtol=15 added to the .option line): draws 1 to 8 at sf_cold and draws 1 and 2 at tt, ss_cold, ff_hot and fs_hot, 16
runs. All ran to the end with every cell written. The slowest writes were 0.491 to 0.529 ns at sf_cold, 0.400 ns at
tt, 0.594 to 0.608 ns at ss_cold, 0.303 to 0.315 ns at ff_hot and 0.481 to 0.489 ns at fs_hot, up to about 15 ps
above the bench's. The same bench on the controller before the fix (its routed netlist of commit ac9ec8a), draws 1
and 2 at sf_cold, stopped in both draws with a time step too small at 122.2 ns, at the inner node of the and3 before
we_en's buffer. The bench is the guard against that race, and at trtol 15 it gives no count of unwritten cells on
the circuit it has to fail, so trtol 15 was not taken.

**Step windows, the operating point and the Newton tolerances (tried, not kept).** On commit 00ab72e, the tt
checkerboard deck as signoff wrote it for the run of commit b280862 (the decks are the same), one thread a run,
`rusage all` after the run. First, the deck cut at 365 ns (the reset cycle, the 32 writes of the checkerboard and
the first four reads), three runs side by side with nothing else on the machine:

| step windows of the deck | Newton iterations | time points | accepted | transient seconds |
|---|---|---|---|---|
| a breakpoint every 0.1 ns (the deck) | 27,300 | 6,191 | 5,229 | 1,044 |
| a breakpoint every 0.2 ns | 26,986 | 6,067 | 5,095 | 1,045 |
| none | 26,591 | 5,911 | 4,934 | 1,027 |

A read's window costs about 74 accepted points but only about 177 Newton iterations, 2.4 a point. Over the 64 reads of a
run that is about 11,300 iterations, a tenth of a run of about 118,000 (22,627 accepted points at tt in the run of
commit b280862, at the 5.2 iterations an accepted point above), and 0.2 ns would save about 5,000. The windows are there
because runs without them stopped as sae rose (Stop rate of the checkerboard settings), and a wider spacing would need
stop-rate runs of its own; for a twenty-fourth of a checkerboard run they were not started.

Then the deck cut at 25 ns (the reset cycle and the first write), which takes 313 time points and 1,325 Newton
iterations in the transient:

- Alone on the machine its transient took 34.0 s in device load, 25.6 ms an iteration. Eight copies started together
  took 36.9 to 38.4 s each, so eight such runs side by side cost each about a tenth more here. At about 118,000
  iterations a run, the checkerboard runs of the run of commit b280862 took 30 to 33 ms an iteration; that count is
  an estimate, and no whole run was counted.
- The operating point before the transient takes 317 iterations and about 73 s, about 230 ms an iteration, against
  about 28 ms in the transient: 73 of the 120 s of the whole run. With noopiter (gmin stepping at once) the analysis
  took 98 s, four runs at once, against 112 s for the deck with six at once. itl1=500 took 213 s; gminsteps=0 with
  itl1=500, and spice3 gmin stepping, each failed into source stepping, which failed too, and took longer. About 14 s
  of a 60-minute run is not worth a changed start, so no setting was taken.
- vntol=1e-5, vntol=1e-4, vntol=1e-5 with abstol=1e-11, the deck without rshunt, and newtrunc gave 1,299 to 1,325
  iterations and 313 to 315 points: no change worth a looser tolerance.

ngspice's source for OSDI devices, as read here in a public copy (not the installed build's own), evaluates every
instance at every Newton iteration, with no bypass. So a run costs its transistors times its iterations, and the options
tried here are spent. A sense run at tt (draw 1) alone took 2.9 s to read the deck, 44 s for the three reads (1,079
points, 4,013 iterations) and 46 s for the ten transients of the offset search, and held 90 MB. What is left is the
benches' own size: the write bench with a drawn core in every slice (13 runs of 3,294 transistors for 120 writes each),
which one drawn column in many mismatch copies, driven by waveforms of the macro, could do in fewer
transistor-iterations; and the sense bench, of whose 971 transistors 475 stand as load (322 in the mux, sense amplifier
and latch of slices 1 to 7, 84 in the row's other 14 cells, 68 in two flip-flops and one for the precharge gates of
columns 2 to 15). The sense bench's loads are lumped since (Sense bench cost, Sixth attempt); the write bench is
unchanged.

### Third attempt: trapezoidal integration on the checkerboard

A checkerboard run spends its points in the 2 ns after each clock edge, about 15 ps a step, while the rest of the
cycle takes 0.5 ns steps. With chgtol at 1 fC every node of the macro, not only the cells, sits on the charge floor.
We tried the integration method on the first 16 cycles at tt, in copies of the final sign-off run's folder (the
`.ci/run` of commit 9916d82) with only the .option line changed, one thread each, four runs side by side:

| setting | accepted points | rejected points | Newton iterations | seconds |
|---|---|---|---|---|
| Gear, chgtol 1 fC (the deck) | 3682 | 1387 | 19067 | 371 |
| Gear with maxord 3 | 3682 | 1387 | 19067 | 375 |
| trapezoidal, chgtol 1 fC | 2419 | 707 | 12423 | 254 |
| Gear, chgtol at the default 10 fC | 1655 | 449 | 9787 | 203 |

maxord has no effect on Gear in this ngspice. The trapezoidal rule keeps the 1 fC floor, so it still sees a cell
node, and its error constant (1/12 against 2/9 for second-order Gear) lets it take longer steps for the same
error. It then carried the three draws that had stopped or flipped at the default chgtol through all 129 cycles, in
copies of the same run's folders for those draws with the .option line that commit b057a1c brings in:

| draw | bits | outputs moved in writes | slowest access, trapezoidal | same draw, Gear (final sign-off run) | user CPU |
|---|---|---|---|---|---|
| ff_hot 1 | 512 | 0 | 0.9259 ns | 0.9248 ns | 34.3 min |
| ff_hot 2 | 512 | 0 | 0.9367 ns | 0.9361 ns | 34.2 min |
| ss_cold 1 | 512 | 0 | 2.0181 ns | 2.0225 ns | 34.0 min |

The Gear runs of the same draws took 50 to 52 minutes in the final sign-off run with every core busy, and about 45
minutes on a lighter machine. The checkerboard judges bits and outputs that move, so we moved it to trapezoidal
integration with chgtol kept at 1 fC, and ran the whole sign-off with it (`.ci/run` in a clean clone at the commit
that made the change). Two of the eleven runs stopped with a time step too small at the inner node of the o21ai
that makes pre_n (xctrl.x03.net14): sf_cold draw 1 at 401.4 ns and the nominal tt run at 1141.1 ns. That is the node
at which the Gear runs stopped at the default chgtol. The other nine read 512 bits with no output moving in a write.
The deck is back on Gear, which ran all eleven to the end in the sign-off run before, and the cost stays open after
three attempts: the delay-gate output loads (a tenth of the devices), the sense bench (Sense bench cost) and this
one. A fourth would have to find why the trapezoidal rule stalls at that node, which is left at a weak level by
its series PMOS pair. Damping the trapezoidal rule (xmu=0.4 added to the .option line of the checkerboard deck of
commit b057a1c) carried sf_cold draw 1 past 401 ns but stopped the tt run at 581.1 ns at the same node, and moved
the dout edges by about 23 ps, so it is no cure.

### Fourth attempt: a 1 nS shunt under the trapezoidal rule

With the whole specification built, the checkerboard was tried once more on the trapezoidal rule. The decks are the
ones that `signoff sim signoff/sram.toml checkerboard` writes for each run on commit c62eb1c, with only the .option
line changed and, in the first set, four nodes of the o21ai added to the saved ones (one thread each, six to eleven
runs side by side on 8 cores, so the CPU times read about 1.5 times those of the sign-off run's folders).

The trapezoidal deck of the last sign-off run stopped sf_cold draw 1 again at 401.401 ns, with "trouble with node
xctrl.x03.net14" at a step of 6e-22 s, so the stop is repeatable. The saved waveform shows what leads to it. clk
rose at 400.1 ns, the o21ai's output (the complement of pre_n, before its inverter) went low and stayed within 2 mV of 0 V, and its
inner node between the clk and clk_late PMOS decayed through the clk_late PMOS toward a weak low: 0.48 V at
400.46 ns, 0.389 V at the stop. In the last 0.35 ns clk_late, held low by its delay cell, moved by up to 3.7 mV
either way, and in the last two points it fell to -17 and -22 mV, about 50 ps before it was due to rise (1.35 ns
after clk). Newton then failed at the inner node at every step down to 6e-22 s, where the node's capacitance
alone should hold it, so the failure lies in the device equations at that bias more than in the step size. The
Gear runs at the default chgtol stopped at the same node in step 1.

| run | setting beside trapezoidal, chgtol 1 fC | end | time points | user CPU |
|---|---|---|---|---|
| sf_cold draw 1 | rshunt 1e12 (the last sign-off run's deck) | stopped at 401.401 ns | 6324 to the stop | 15.7 min to the stop |
| sf_cold draw 1 | rshunt 1e12, step limit 0.2 ns | stopped at 461.394 ns | | |
| tt, no mismatch | rshunt 1e12, step limit 0.2 ns | stopped at 1141.13 ns, as in the sign-off run | 20867 to 1141 ns | 43.6 min |
| sf_cold draw 1 | rshunt 1e9 | 1290 ns, 512 bits, no output moved, slowest access 1.618 ns | 21450 (6332 to 401.4 ns) | 47.1 min |
| tt, no mismatch | rshunt 1e9 | 1290 ns, 512 bits, no output moved, 1.295 ns | 21710 (19045 to 1141 ns) | 46.3 min |
| sf_cold draw 1 | rshunt 1e12, xmu 0.25 | stopped by us after 50 min, still running | | |

rshunt=1e9 puts 1 nS from every node to ground, at most 1.3 nA, a time constant of 1 us on a 1 fF node; it cost
no time points. It carried both runs that had stopped, so the other nine ran with it, in the decks of commit c62eb1c
as above:

| run | end | bits | outputs moved in writes | slowest access | user CPU |
|---|---|---|---|---|---|
| tt draw 1 | 1290 ns | 512 | 0 | 1.288 ns | 54.2 min |
| tt draw 2 | stopped at 1181.11 ns, at xctrl.x03.net14 | | | | 49.7 min |
| ss_cold draw 1 | 1290 ns | 512 | 0 | 2.021 ns | 55.6 min |
| ss_cold draw 2 | 1290 ns | 512 | 0 | 2.046 ns | 56.0 min |
| ff_hot draw 1 | 1290 ns | 512 | 0 | 0.926 ns | 56.1 min |
| ff_hot draw 2 | 1290 ns | 512 | 0 | 0.937 ns | 56.1 min |
| sf_cold draw 2 | 1290 ns | 512 | 0 | 1.640 ns | 55.3 min |
| fs_hot draw 1 | 1290 ns | 512 | 0 | 1.655 ns | 51.3 min |
| fs_hot draw 2 | 1290 ns | 512 | 0 | 1.674 ns | 51.9 min |

The shunt moves the stop rather than removing it: tt draw 2 stopped at the same node, in the same state. The deck
stays on Gear, whose eleven runs all ended in the sign-off runs, and the budget stays open after four attempts.
What is left is the o21ai itself: its inner node is left at a weak low by the series PMOS on every cycle, and a
controller whose pre_n gate has no such node, or a deck that does not integrate that gate with the trapezoidal
rule, would need eleven new runs to show it. Neither was tried.

The slowest access of the runs that ended moved by -3.5 to +8.4 ps against the Gear runs of the same draws in the
sign-off run started after this change (commit 4893a15): ff_hot draws 1 and 2 0.9248 and 0.9361 ns, sf_cold draw 1
1.6094 ns, ss_cold draws 1 and 2 2.0225 and 2.0496 ns, tt 1.2916 ns and tt draw 1 1.2832 ns with Gear.

That sign-off run also shows how much the machine sets the budget. Its first eight checkerboard runs (Gear, the
same deck as in the run of 2026-12-25) took 79.3 to 82.7 minutes each with 8 at once, against 48.8 to 52.6
minutes in that run: this machine (8 cores of a 2.0 GHz AMD EPYC with 8 MiB of shared L3) runs the same decks about
1.6 times slower when every core is busy. By that ratio the whole run needs about 160 minutes, past CI's 120; it
had not ended when this session stopped, so it gives no verdict for the macro (the core's configuration ended SIGNOFF PASS) and no CPU total.

The same change was tried on the sense bench, where nothing stopped. Without mismatch (user CPU with eleven runs
sharing 8 cores, the Gear rows from `signoff sim signoff/sram.toml sense --corner tt,ss_cold --samples 0` on commit
c62eb1c, the other rows from the same bench with the settings changed as the table gives, the trapezoidal one to
the .option line that commit 4893a15 commits):

| run | setting | split_one_mv | split_zero_mv | offset_mv | user CPU |
|---|---|---|---|---|---|
| tt | Gear, reltol 1e-4 (the deck before) | 377.287 | 347.115 | -2.155 | 112 s |
| tt | Gear, reltol 1e-4, chgtol 1e-16, search too (reference) | 377.260 | 346.990 | -2.351 | 326 s |
| tt | trapezoidal, reltol 1e-4 | 379.439 | 349.243 | -2.155 | 84 s |
| ss_cold | Gear, reltol 1e-4 | 293.532 | 265.469 | -1.570 | 108 s |
| ss_cold | reference | 293.410 | 264.681 | -1.570 | 308 s |
| ss_cold | trapezoidal | 294.535 | 265.793 | -1.570 | 76 s |

and on two mismatch draws at each corner:

| draw | Gear offset_mv | trapezoidal offset_mv | Gear splits | trapezoidal splits | user CPU, Gear / trapezoidal |
|---|---|---|---|---|---|
| tt 1 | 6.438 | 6.438 | 362.52 / 336.57 | 364.09 / 337.84 | 107 / 83 s |
| tt 2 | 1.751 | 1.751 | 365.91 / 335.60 | 367.20 / 337.04 | 110 / 86 s |
| ss_cold 1 | 6.438 | 6.243 | 277.47 / 248.17 | 277.19 / 248.74 | 104 / 77 s |
| ss_cold 2 | 1.360 | 1.360 | 281.96 / 258.39 | 280.91 / 259.16 | 105 / 80 s |

The trapezoidal splits lie 1.1 to 2.3 mV above the reference (the bar is 5 mV), and 0.3 and 0.2 mV (tt) and 2.0
and 1.6 mV (ss_cold) above the read bench's 379.18 / 349.02 and 292.55 / 264.15 mV (the bar is 5 mV). The offsets
stay within one 0.2 mV step of the search. The sense bench moved to the trapezoidal rule, 21 to 29% less CPU a run.
The run of all 150 sign-off sense runs with the trapezoidal deck (`signoff sim signoff/sram.toml sense` with the
sense deck that commit 4893a15 commits, before it was committed) was stopped by us after 43 of them (30 at tt, 13 at
ss_cold) to free the cores for the sign-off run; none of the 43 stopped or failed.
In the sign-off run started after this change (commit 4893a15), all 150 sense runs at the five corners ended and printed every figure, with no stop, in 70 to 102 s each (median 82 s) with 8 runs at once on the slower machine named above. Those 43 took 70 to 113 s of wall time each with 8 at
once on this machine, which runs the same decks about 1.5 times slower than the machine of the earlier sign-off
runs, so the bench's best figure on a lightly loaded machine (46 to 48 s, Gear) has no trapezoidal counterpart yet.

### Fifth attempt: the o21ai's inputs exchanged under the trapezoidal rule

The stops of the trapezoidal rule come at the inner node of the o21ai that makes the complement of pre_n, between
the PMOS of clk (on the supply side, pin A1) and that of clk_late (next to the output, A2), as clk_late rises while
clk is high. Written as `en_q & (clk_late | clk)`, the same function maps to the same cells with the two inputs
exchanged (Yosys and ABC, checked on the netlist): clk_late then drives the supply-side PMOS, which holds the inner
node at vdd while clk is high, so the node is never left at a PMOS threshold above ground. We ran the two draws that
had stopped under the trapezoidal rule with that netlist, in copies of the folders of the last sign-off run, that of
commit 4893a15, with only the o21ai line and the .option line changed (one thread each, four to eight runs side by
side):

| run | setting beside trapezoidal, chgtol 1 fC, inputs exchanged | end |
|---|---|---|
| sf_cold draw 1 | rshunt 1e12 | stopped at 421.40 ns, "trouble with node xctrl.x03.net14" |
| sf_cold draw 1 | rshunt 1e9 | stopped at 621.40 ns at the same node |
| tt draw 2 | rshunt 1e12 and rshunt 1e9 | stopped by us unfinished once the sf_cold runs had stopped |

With the inputs in their order sf_cold draw 1 had run to the end under rshunt 1e9 (fourth attempt), so the
exchange makes the trapezoidal rule stop sooner, at the same node and again about 1.4 ns after clk rose, as
clk_late rises. The inputs stay as they were and the checkerboard on Gear. The node's level is not the cause: it
stops both when the node sits at a weak low and when it sits at vdd.

The other settings tried this time, on the first 60 ns of the tt checkerboard deck of commit 7d3bb90 (one thread
each, up to seven runs side by side), change nothing that counts:

| setting beside the deck's Gear, reltol 1e-3, chgtol 1 fC, KLU, rshunt 1e12 | accepted points | rejected points | Newton iterations |
|---|---|---|---|
| the deck | 1275 | 466 | 6510 |
| itl4 20 or 50 | 1275 | 466 | 6510 |
| maxord 3, 4 or 6 | 1275 | 466 | 6510 |
| abstol 1e-10 | 1276 | 464 | 6454 |
| vntol 1e-4 | 1274 | 467 | 6336 |
| trapezoidal in place of Gear | 845 | 232 | 4244 |

No step is cut for a Newton failure (itl4 changes nothing), so the rejected points are all truncation-error
rejections. A profile of the transient (perf, 60 s) puts 56% of the time in the PSP model's evaluation and 17% more
in the maths library under it; the matrix takes about 5%. The operating point at the start costs about 48 s a run
and goes to gmin stepping. On the sense bench, noopiter gave the same splits and offsets at tt and ff_hot but moved
the ss_cold draw 3 offset by 0.39 mV, and saved too little to take; starting the read transient from the .ic
values alone (uic) changed the edges that the bench counts, so neither was taken.

What was taken is in the run itself. The steps before the macro's sign-off ran on one core for about 10 minutes
on this machine (views 195 s, layout 192 s, unit tests 62 s, the rule check 154 s, timed while other runs loaded
the machine) and then the core's sign-off for about 5 minutes more. `make test` now builds the views and the layout
side by side (178 s together) and starts the macro's sign-off at once, with the unit tests, the rule check and the
core's sign-off beside it. A run of the core's sign-off started together with a read run of the macro's
configuration (`signoff sim ... read --corner tt`, both extracting the core at the same time) ended SIGNOFF PASS,
and the read run wrote its deck from the extracted core and simulated; we stopped it before its end to free the
cores, so it gave no figure. The delay-chain fault moved to the
sense bench (The delay-chain fault in the model), which shortens the faults at the end of the run from one read run
to one sense run.

The whole run with these changes, `.ci/run` in a clean clone of commit 7d3bb90 with shared/ beside it (on the
slower machine, `/usr/bin/time -v` around it), ended SIGNOFF PASS for the core and for the macro, every row met and
every fault caught, in 168.1 minutes of wall time and 1225.6 CPU minutes (user and system). The views and the
layout took about 3 minutes before the macro's sign-off started. The 11 Gear checkerboard runs took 78.6 to 87.2
minutes each (921.1 CPU minutes), the first eight ending between 14:32 and 14:36 after a start at 13:11, the last
three at about 15:55; the 151 sense runs took 224.9 CPU minutes, and the faults at the end 69 s. So on this machine
the checkerboard alone, eleven runs of about 80 minutes on 8 cores, needs more than CI's 120 minutes, whatever runs
beside it. Only fewer time points at the same step control on the cells (the trapezoidal rule, which stops at the
o21ai), fewer devices in the checkerboard deck, or a faster machine can bring the run within CI's time; on the
machine of the run of 2026-12-25 the same deck took 49 to 53 minutes a run.

### Sixth attempt: the truncation-error safety factor and a 0.01 fF shunt on the checkerboard

On the slower machine the sign-off cannot end within CI's 120 minutes while a checkerboard run takes about 80
minutes: eleven runs on 8 cores go in two waves, so the run lasts at least two checkerboard runs. This attempt looked
at where a run spends its time, then at what stopped the cheaper settings. The runs were made in copies of the decks
that `signoff sim` writes on commit 59219cc (one thread each, five to eleven runs side by side on the 8 cores of the
slower machine); none of these folders is kept.

Where the time goes, on the first 60 ns of sf_cold draw 1 (ngspice's `rusage all`): 1703 time points, 455 of them
rejected, and 6496 Newton iterations in 126.6 s of transient, of which the device load takes 117.2 s (93%); the
operating point takes 34 s more. Of the 1248 accepted points, 515 lie in the 2 ns after a rising clock edge and 547
in the 2 ns after a falling one, where the inputs change and the precharge starts as clk_late falls; the other 6 ns
of each cycle take 186.

| setting on the same 60 ns, beside chgtol 1 fC, reltol 1e-3, KLU, rshunt 1e12 | time points | rejected | Newton iterations | transient seconds |
|---|---|---|---|---|
| Gear, trtol 7 (the deck until now) | 1703 | 455 | 6496 | 126.6 |
| trapezoidal, trtol 7 | 1079 | 242 | 4361 | 84.7 |
| Gear, trtol 14 | 1207 | 294 | 4871 | 98.7 |
| Gear, trtol 19 | 1027 | 241 | 4264 | 85.8 |
| Gear, trtol 19, inputs changed 1.4 ns later in each cycle | 1055 | 229 | 4347 | 80.9 |
| Gear, trtol 30 | 695 | 95 | 3127 | 55.0 |

trtol multiplies the error that the check allows, so with the 1 fC floor the charge error allowed a step on a cell
is trtol x reltol x chgtol: 0.007 fC at trtol 7, 0.019 fC at 19 and 0.03 fC at 30, against 0.07 fC at trtol 7
and the default chgtol, where the false flip was seen. At trtol 19 second-order Gear takes about the steps that the
trapezoidal rule takes at trtol 7, whose error constant is 1/12 against 2/9. Moving the input changes onto the
precharge edge saved nothing. Huge pages for ngspice's heap (GLIBC_TUNABLES=glibc.malloc.hugetlb=1) changed
nothing either: three read runs at tt with and three without, all six side by side, took 5:57 to 6:07 and 6:00 to
6:07 minutes.

The checkerboard judges bits and outputs that move. To see whether a looser factor still follows the cells we saved
every cell's storage node over the first 300 ns (32 writes) of ff_hot draw 2 and compared, for each cell, how often
it crossed mid-rail and its largest excursion from its rail outside a crossing:

| setting, Gear | Newton iterations | transient seconds | crossings of mid-rail | cells crossing more than once | largest excursion | largest difference from trtol 7, any cell |
|---|---|---|---|---|---|---|
| trtol 7, chgtol 1 fC (reference) | 36522 | 714 | 112 | 0 | 161.7 mV | |
| trtol 7, default chgtol | 19763 | 404 | 112 | 0 | 162.4 mV | 5.3 mV |
| trtol 19, chgtol 1 fC | 24301 | 491 | 112 | 0 | 162.4 mV | 4.1 mV |
| trtol 30, chgtol 1 fC | 17679 | 339 | 112 | 0 | 162.6 mV | 8.7 mV |

On today's circuit even the default chgtol did not flip a cell in these 300 ns, so this window cannot show the false
flip itself; it shows that the cells' disturbances come out within 9 mV at every setting tried. The timing benches
do not take a looser factor: the read bench at tt with trtol 19 gave 1.302 ns of access against 1.288 ns, a stored-0
split of 343.8 against 349.0 mV and a split-ready interval of 0.104 against 0.123 ns.

Trtol 30 was then run on all eleven checkerboard decks, and three stopped with a time step too small at
xctrl.x03.net14: ss_cold draw 1 at 341.786 ns, tt draw 2 at 351.141 ns and ff_hot draw 1 at 550.847 ns (the other
eight were stopped by us at that point). The named node need not be where the failure starts. In a deck of sram_ctrl
alone (tt, its inputs held by sources) the operating point's first Newton iterations turn to NaN, and ngdebug names
x03.net14 as the NaN node; with x03 moved to the end of the subcircuit it names pre_ctl, and with x03 removed
xctrl._01_. ngspice names the first node in its numbering that fails, and x03.net14 is the first node of sram_ctrl,
so the node named in every stop so far, under Gear at the default chgtol, under the trapezoidal rule and here, says
only that the failure lies in sram_ctrl or in a block numbered after it. What we found of the stops:

| run, trtol 30 unless named | change | end |
|---|---|---|
| ss_cold draw 1 | itl4 3, 5 or 10 | stopped at 341.786 ns each time |
| tt draw 2 | itl4 5 | stopped at 351.141 ns |
| sf_cold draw 1, trapezoidal at trtol 7 | itl4 5 | stopped at 401.401 ns, as with 10 |
| ss_cold draw 1 | operating point started from a .nodeset of its own solution | ran past 345 ns |
| tt draw 2 | the same, with ngdebug | stopped at 351.141 ns; ngdebug printed NaN at x03.net14 |
| ss_cold draw 1, tt draw 2 | rshunt 1e9 | both ran to 400 ns |
| tt draw 2, in a run of all eleven with rshunt 1e9 (the other ten stopped by us after it) | rshunt 1e9 | stopped at 411.142 ns |
| ff_hot draw 1 | cshunt 1e-17 | ran to 600 ns |
| ss_cold draw 1 | cshunt 1e-17 | ran to 400 ns |
| tt draw 2 | cshunt 1e-17 | ran to 420 ns |
| tt draw 2 | cshunt 1e-17 and rshunt 1e9 | ran to 450 ns |
| sf_cold draw 1, trapezoidal at trtol 7 | cshunt 1e-17 | ran to 450 ns |

So in the one stop watched for it a Newton iterate had turned to NaN, and no smaller step recovered from it; the
Newton limit does not move a stop, and a change in the last digits of the starting point can. Which device first
gives the NaN we did not find. In the deck of sram_ctrl alone, no single kit cell kept on its own gave a NaN in the
operating point except the delay gate whose input was then left floating, and removing any one cell did not remove
it; that NaN is cleared by gmin stepping and may have nothing to do with the stops. The o21ai's PMOS pair gave none
over a grid of DC biases from -20 to +20 V. cshunt=1e-17 puts 0.01 fF from each of the 1288 nodes to ground (ngspice
counts them; the devices' inner nodes get none), against about 1 fF on a bitcell node. On the read bench at tt it
moved access from 1.28805 to 1.28963 ns (0.12%), the splits from 379.18 and 349.02 to 379.94 and 349.15 mV, and the
split-ready interval from 0.12336 to 0.12317 ns. The 1 fF shunt of the design review had moved an ss_cold access by
16%.

We committed the checkerboard deck at Gear, trtol 30 and cshunt 1e-17 (commit c1e3aa8) and started `.ci/run` in a
clean clone of it. The core's configuration ended SIGNOFF PASS, but sf_cold draw 1 of the checkerboard stopped at
341.429 ns, again naming xctrl.x03.net14, within ten minutes of its start. The shunt had only moved the stops, so
we stopped the run (our own processes, by id) and put the deck back on Gear at trtol 7 with no cshunt, as it was
in the last run that passed. A looser step makes the NaN stops likelier: none in the Gear runs at trtol 7 of the
sign-off runs since chgtol was cut, two of eleven under the trapezoidal rule, and at least three of eleven at
trtol 30.

That stop repeats: the same deck of commit c1e3aa8, run again on its own with every node saved, stopped at 341.429 ns
too. At its last accepted point no node is NaN and none lies outside -0.3 to 1.5 V. The last steps were 39 to 59 ps
long, and in the last two sae rose from 0.06 to 0.27 and then 0.62 V: the sense amplifiers' tails begin to conduct
(slice 1's tail node went 0.74, 0.82, 0.69 V) and the gates of the output latches' sae devices move with it, while the
last stage of clk_late's delay gate falls (1.18, 0.99, 0.56 V). It is 1.43 ns after the clock edge of the second read.
Every other stop at trtol 30 also fell in a read cycle, 0.85 to 1.79 ns after its clock edge, and the trapezoidal
stops of the earlier attempts 1.1 to 1.4 ns after one. So the step that fails is the next one, as the sense amplifiers
go into regeneration with steps of about 50 ps; the next place to look is that firing, with the Newton iterates of one
such step written out.

Step windows. Since every stop came as the sense amplifiers fired, we kept trtol 30 and gave the step control
tight steps there alone: a source on a node of its own (a PWL into 1 kOhm, tied to nothing else) with a corner every
0.1 ns from 0.7 to 2.0 ns after each rising clock edge, where the amplifiers fire at every corner (sae 0.85 to 1.8
ns after the edge). ngspice cuts its step at each breakpoint and lets it grow again step by step. benches/sequences.py
writes the source into benches/stimulus/checkerboard_steps.sp, which only the checkerboard deck includes. On the
first 60 ns of sf_cold draw 1 it took 960 time points (90 rejected) and 3866 Newton iterations, 40% fewer than at
trtol 7 (6496) and 24% more than at trtol 30 without the windows (3127). The stops above passed: ss_cold draw 1 ran to
400 ns, tt draw 2 to 420 ns, and sf_cold draw 1 with cshunt 1e-17 to 400 ns (ff_hot draw 1 was stopped by us before
its stop point, to free the cores). Then all eleven decks as `signoff sim signoff/sram.toml checkerboard` writes them
on commit 114b9a9, with only the .option line and the windows changed (one thread each, all eleven side by side on 8
cores; the decks that commit 0109d26 gives were checked to be the same, line for line, at tt and its two draws):

| run | bits correct | outputs moved in writes | slowest access, trtol 30 with windows | same draw, trtol 7 (sign-off run of commit 4893a15) | Newton iterations | user CPU | wall time |
|---|---|---|---|---|---|---|---|
| tt | 512 | 0 | 1.3016 ns | 1.2916 ns | 100254 | 31.6 min | 43.3 min |
| tt draw 1 | 512 | 0 | 1.2956 ns | 1.2832 ns | 103169 | 32.3 min | 44.4 min |
| tt draw 2 | 512 | 0 | 1.3121 ns | | 100397 | 31.7 min | 43.1 min |
| ss_cold draw 1 | 512 | 0 | 2.0349 ns | 2.0225 ns | 104368 | 33.0 min | 45.0 min |
| ss_cold draw 2 | 512 | 0 | 2.0642 ns | 2.0496 ns | 104123 | 32.9 min | 45.2 min |
| ff_hot draw 1 | 512 | 0 | 0.9446 ns | 0.9248 ns | 101356 | 32.3 min | 44.5 min |
| ff_hot draw 2 | 512 | 0 | 0.9550 ns | 0.9361 ns | 99398 | 31.2 min | 42.2 min |
| sf_cold draw 1 | 512 | 0 | 1.6298 ns | 1.6094 ns | 101033 | 31.7 min | 43.4 min |
| sf_cold draw 2 | 512 | 0 | 1.6539 ns | | 100810 | 31.8 min | 43.6 min |
| fs_hot draw 1 | 512 | 0 | 1.6626 ns | | 97105 | 30.3 min | 42.1 min |
| fs_hot draw 2 | 512 | 0 | 1.6881 ns | | 98837 | 31.2 min | 43.2 min |

All eleven ran to the end with every bit right and no output moving in a write. The checkerboard's slowest access
comes out 0.8 to 2.1% above trtol 7's; it is printed, not judged, and the read bench, which judges access, keeps
trtol 7. The eleven runs took 350 CPU minutes (user time) together on this machine, against 921 in the sign-off run of commit
7d3bb90. The checkerboard deck now runs Gear at trtol 30 with the windows (commit 0109d26), with the reason beside
its .option line. No whole `.ci/run` has been made with it: the one run this session allowed went to the shunt
above, and a run on this machine with the deck before it would have outlasted the session. We estimate eight such
runs at once at about 35 minutes each here, so the two waves of the checkerboard at about 70 minutes in place of 160.

### Stop rate of the checkerboard settings

A whole-macro sequence outside the sign-off, which writes and reads every word several times, stopped under these
settings at fs_hot with a mismatch draw, at 451.44 ns inside a step window, while the same draw at trtol 7 ran on. So
the eleven sign-off runs show that the settings carry those eleven, not that they are sound. We ran ten further
checkerboard draws with a seed the sign-off does not use, two at each corner, and the nominal tt run beside them
(`signoff sim signoff/sram.toml checkerboard --samples 2 --seed 11 -j 6` on commit f84898e; the checkerboard deck,
its stimulus and every circuit it includes are the same on main since). Six ran at once with five to seven other
simulations beside them, then the other five with up to thirteen.

| run | bits correct | outputs moved in writes | slowest access | wall time |
|---|---|---|---|---|
| tt | 512 | 0 | 1.3016 ns | 47 min |
| tt draw 110001 | 512 | 0 | 1.2869 ns | 46 min |
| tt draw 110002 | 512 | 0 | 1.2860 ns | 48 min |
| ss_cold draw 110001 | 512 | 0 | 2.0242 ns | 47 min |
| ss_cold draw 110002 | 512 | 0 | 2.0251 ns | 48 min |
| ff_hot draw 110001 | 512 | 0 | 0.9372 ns | 48 min |
| ff_hot draw 110002 | 512 | 0 | 0.9346 ns | 84 min |
| sf_cold draw 110001 | 512 | 0 | 1.6136 ns | 85 min |
| sf_cold draw 110002 | 512 | 0 | 1.6125 ns | 86 min |
| fs_hot draw 110001 | 512 | 0 | 1.6439 ns | 84 min |
| fs_hot draw 110002 | 512 | 0 | 1.6477 ns | 83 min |

None of the ten draws stopped, and every one read 512 bits with no output moving in a write. With the eleven
sign-off runs that makes no stop in 21 checkerboard runs on these settings. The sequence that did stop is not part
of the project, so that stop was not reproduced here, and ten draws bound a stop rate only loosely; a change that
moves sae or the controller needs the same runs again, as the controller as the flow delivers it will.

#### On the routed controller

With the routed view in every bench and the step windows at 0.8 to 2.6 ns after each edge, we ran twelve more
checkerboard runs that the sign-off does not use, with seeds 12 and 13. The first six ran on commit 3def9db, the
decks and circuits that main now holds (`signoff sim signoff/sram.toml checkerboard --corner C --samples 2 --seed 12
-j 2` at ss_cold, ff_hot and fs_hot). The other six ran on commit 9817ac2, which also had the generated sae driver
(`... --corner C --samples 2 --seed 13 -j 3` at tt and sf_cold). Up to twelve ran at once on the eight cores, beside
a fresh-clone `make`. Each command's third run at ss_cold, ff_hot and fs_hot (draw 120002) was ended by hand after a
few minutes to free the cores, so it gave no figure.

| run | commit | bits correct | outputs moved in writes | slowest access | sae after clk | CPU time |
|---|---|---|---|---|---|---|
| ss_cold | 3def9db | 512 | 0 | 2.4095 ns | | about 58 min |
| ss_cold draw 120001 | 3def9db | 512 | 0 | 2.4242 ns | 2.001 to 2.014 ns | about 58 min |
| ff_hot | 3def9db | 512 | 0 | 1.1943 ns | 1.049 to 1.056 ns | about 58 min |
| ff_hot draw 120001 | 3def9db | 512 | 0 | 1.2051 ns | | about 58 min |
| fs_hot | 3def9db | 512 | 0 | 2.0386 ns | | about 58 min |
| fs_hot draw 120001 | 3def9db | 512 | 0 | 2.0541 ns | 1.736 to 1.738 ns | about 58 min |
| tt | 9817ac2 | 512 | 0 | 1.6106 ns | 1.388 to 1.391 ns | about 64 min |
| tt draw 130001 | 9817ac2 | 512 | 0 | 1.6129 ns | 1.394 to 1.396 ns | about 64 min |
| tt draw 130002 | 9817ac2 | 512 | 0 | 1.5893 ns | 1.363 to 1.366 ns | about 64 min |
| sf_cold | 9817ac2 | 512 | 0 | 1.9722 ns | 1.676 to 1.678 ns | about 64 min |
| sf_cold draw 130001 | 9817ac2 | 512 | 0 | 1.9742 ns | 1.682 to 1.684 ns | about 64 min |
| sf_cold draw 130002 | 9817ac2 | 512 | 0 | 1.9420 ns | 1.640 to 1.645 ns | about 64 min |

The figures are read from each run's post.log. The checkerboard began to print its sae times (commit 8c0c28b) while
these ran, so the runs whose post ran before that have none.

None of the twelve stopped, and every one read 512 bits with
no output moving in a write. sae fell inside the windows in every run that printed it. The `.ci/run` of commit
58c11a6 (fresh clone, empty HOME) then ran the eleven sign-off runs on the same deck: every one read 512 bits with no
output moving, in 56.3 to 61.7 minutes a run, with sae 1.046 to 2.004 ns after the edge. That makes 23 runs
without a stop on the routed controller.

Each checkerboard run took about 58 CPU minutes on the routed view and about 64 with the generated sae driver as
well, against 43.9 to 48.2 minutes a run on the Yosys view in the .ci/run of commit eb50aee. With eleven runs on eight
cores the sign-off takes two waves of them, so the sae driver would have put the whole .ci/run near 135 minutes on
this machine, past CI's 120. The sae driver therefore stays on its branch (open list, sae_driver_generated), and the
windows and the sae table come from the read runs without it (commit 76571e8).

#### With the wordline ended at sense

The wordline's stop changes the circuits of every checkerboard run but not the deck, whose committed step windows
stayed at 0.8 to 2.6 ns after each edge. (The sae table of commit a9c1400 with the tail then in use, 0.5 ns, gives 0.8
to 2.5 ns. `make stimulus` writes into build/rebuilt, so the committed file was not rewritten, and the `.ci/run`
below caught the difference; the tail is now 0.6 ns, which gives 0.8 to 2.6 ns again.) We ran eight checkerboard
runs that the
sign-off does not use, on commit bc41514 (`signoff sim signoff/sram.toml checkerboard --corner C --samples 2 --seed 14
-j 2` at ss_cold, ff_hot, sf_cold and fs_hot). Eight ran at once. For parts of their first 35 minutes an energy run, a write run, three read
runs and the flow of a fresh-clone `make` ran beside them. Each command's third run (draw 140002) was ended by hand after about 10
minutes, so that the whole `.ci/run` could start, and gave no figure.

| run | bits correct | outputs moved in writes | slowest access | sae after clk | wall time |
|---|---|---|---|---|---|
| ss_cold | 512 | 0 | 2.4065 ns | 1.995 to 2.009 ns | 40 min |
| ss_cold draw 140001 | 512 | 0 | 2.3848 ns | 1.977 to 1.987 ns | 41 min |
| ff_hot | 512 | 0 | 1.1933 ns | 1.052 to 1.055 ns | 39 min |
| ff_hot draw 140001 | 512 | 0 | 1.1870 ns | 1.043 to 1.046 ns | 38 min |
| sf_cold | 512 | 0 | 1.9475 ns | 1.647 to 1.651 ns | 40 min |
| sf_cold draw 140001 | 512 | 0 | 1.9351 ns | 1.634 to 1.636 ns | 40 min |
| fs_hot | 512 | 0 | 2.0397 ns | 1.732 to 1.735 ns | 39 min |
| fs_hot draw 140001 | 512 | 0 | 2.0294 ns | 1.719 to 1.725 ns | 39 min |

The figures are read from each run's post.log, and the wall time is the span from the run's deck to its last file.
None of the eight stopped, and every one read 512 bits with no output moving in a write. sae fell inside the windows
(0.8 to 2.6 ns after the edge) in each. The runs took 38 to 41 minutes each, where the twelve runs before the change
took about 58 minutes under a similar load. We did not measure where the time went.

The `.ci/run` of commit df48433 (Sign-off cost, The run of commit df48433) then ran the eleven sign-off runs on the
same deck and circuits. Every one read 512 bits with no output moving in a write ("function is 512 in every sample",
"dout_hold is 0 in every sample"), and sae came 1.043 to 2.022 ns after the edge. The eight of the first wave took 33
to 35 minutes each. The per-run times of the last three were lost with the run folder. That makes 19 runs on the
wordline stop without a stop: the 8 above and the 11 of the sign-off. The latest sae of a draw, 2.022 ns at ss_cold,
is 24 ps after the read bench's latest at that corner; with sae to dout at 0.485 ns, the draw's output latches settle
near 2.51 ns after the edge. With the 0.5 ns tail the windows would have ended at 2.5 ns, so the tail is now 0.6 ns.

## Real-number model

The model (rtl/sram32x8_model.sv) contains the real sequencer, rtl/sram_ctrl.sv unchanged, and drives a
real-number core (rtl/sram32x8_core_model.sv) from its strobes. The kit delay cells and buffers inside sram_ctrl
are replaced in the model by stand-ins of the same names (rtl/kit_cells_timed.sv) whose rise and fall delays are
set at time 0. Every delay, the cell read current and the data-line capacitance come in as plusargs, so one
compiled model serves every corner. A missing plusarg stops the model.

A read at a rising clock edge follows these equations, with each delay taken at 50% of vdd:

- clk to wl_en = t_word_rise_ns + t_wl_en_rise_ns (delay cell, then NAND2, NOR2 and buffer)
- wl_en to wordline = t_wordline_rise_ns
- wordline to sae = t_sense_rise_ns + t_sae_rise_ns - t_wl_en_rise_ns - t_wordline_rise_ns, since sae follows
  sense_start through the dummy NAND3 and the delay chain
- sae to dout = t_dout_rise_ns or t_dout_fall_ns, by the direction of each bit
- split_mv = i_read_ua * t_on_ns / c_dl_ff * 1000, where t_on_ns runs from the later of wordline and column select
  to sae (1 uA for 1 ns into 1 fF is 1 V)

Read access is the sum of the four stages, for the last bit to move. When split_mv is below the 110 mV design point
the read drives X on dout. dout is cleared while rst_n is low and changes only at sae, so it holds through writes
and idle cycles. The registered address and data reach the core t_clk_q_ns after clk, and pre_n reaches the
columns through t_pre_gate and t_precharge. The flip-flop that ends wl_en in a read is zero-delay RTL, so its
clock-to-output time (t_done_ns) is put on sae where it enters the sequencer.

The core checks each interval of the architecture's order-of-events table on every access. An interval that is zero
or negative is printed with its time and counted (model_order_violations), and the smallest value of each interval
is printed at the end of the run. With pre_n falling at clk's fall (clk_late left out of the o21ai) every write
gives a precharge-on interval of -0.52 ns at tt, and every one of the 320 writes of the March C- bench is flagged.

### Parameters

The model bench (benches/model.py) runs four block decks under benches/model/ at the corner that signoff gives it,
through its header and netlist, then the model in Icarus, then the transistor read on the whole macro. Where a block
deck measures two cases of one strobe, the later one is taken (or the smaller read current and the larger
capacitance), which narrows the order-of-events margins and leaves the access path alone.

| deck | blocks | gives |
|---|---|---|
| control | sram_ctrl with the predecoder, col_select, precharge driver and 8 write drivers as load | sequencer cell delays, clock to outputs, pre_n gate |
| read_path | the sense bench's read path of address 30 (sram_core, column 1, decoder, delay chain, latch) | wordline, column select, sae, dout and precharge driver delays, and the split at sae |
| data_line | sram_core with column 0 selected and a 20 uA sink on dl, then dl_n, for 0.5 ns | c_dl_ff |
| cell | two bitcells, wordline high, bitlines held at vdd | i_read_ua |

The data-line figure is the capacitance seen from dl over 0.5 ns, so it includes the effect of the mux resistance
between dl and the bitline. It falls from 26.5 fF at tt to 23.8 fF at ss_cold for that reason, while the extracted
capacitors do not follow the wire corner. With both taken at sae's 50% point, the model's split agreed with the
read-path deck's within 11 mV at tt and 1 mV at ss_cold (table below). The deck now takes its split at sae 0.25 V
and the model does not (Sense path, Split level and offset search).

Parameters from `signoff sim signoff/sram.toml model --corner tt --out build/m_tt` and the same at ss_cold
(build/m_ss_cold). sram_core comes from its extracted layout in every deck, every other block from its schematic,
and the bitcell deck from the schematic cell.

| parameter | tt | ss_cold | deck |
|---|---|---|---|
| t_word_rise_ns | 0.2367 | 0.3683 | control |
| t_wl_en_rise_ns | 0.2561 | 0.4189 | control |
| t_sense_rise_ns | 0.2544 | 0.4066 | control |
| t_done_ns | 0.1124 | 0.1868 | control |
| t_clk_q_ns | 0.2521 | 0.4147 | control |
| t_pre_gate_rise_ns / fall | 0.3311 / 0.1286 | 0.5382 / 0.1971 | control |
| t_late_1 + 2 + 3, fall | 1.1234 | 1.5634 | control |
| t_precharge_rise_ns / fall | 0.0997 / 0.0951 | 0.1571 / 0.1485 | read_path |
| t_wordline_rise_ns / fall | 0.2490 / 0.2367 | 0.4058 / 0.3889 | read_path |
| t_select_rise_ns / fall | 0.2985 / 0.3196 | 0.4840 / 0.5158 | read_path |
| t_sae_rise_ns | 0.4846 | 0.7347 | read_path |
| t_dout_rise_ns / fall | 0.2977 / 0.2736 | 0.4889 / 0.4527 | read_path |
| i_read_ua | 52.65 | 29.38 | cell |
| c_dl_ff | 26.47 | 23.77 | data_line |

The bench prints every parameter with its source. The typical set is kept in benches/model/typical.args for the
March C- bench.

### Comparison

| figure | tt | ss_cold | source |
|---|---|---|---|
| clk to wl_en | 0.4928 ns | 0.7872 ns | model |
| wl_en to wordline | 0.2490 ns | 0.4058 ns | model |
| wordline to sae | 0.2339 ns | 0.3166 ns | model |
| sae to dout | 0.2977 ns | 0.4889 ns | model |
| access_ns | 1.2733 ns | 1.9986 ns | model |
| transistor_access_ns | 1.2859 ns | 2.0175 ns | whole macro, sram_core extracted |
| error_pct | 0.98% | 0.94% | model against the macro (limit 10%) |
| split at sae 50%, read path deck | 377.2 mV | 293.8 mV | sram_core extracted |
| split at sae, model | 366.9 mV | 294.6 mV | model |
| model_order_violations | 0 | 0 | model |

The transistor figure is the last of the eight outputs in the read of 0xA5 from address 30 after 0x5A from address
31, in the read bench's timing and settings on a shorter sequence (write 31, read 31, write 30, read 30). The model
runs the same sequence. The model is about 1% fast at both corners. error_pct is printed as a magnitude, because
signoff does not accept a lone maximum met only by a negative figure; the signed value is printed beside it as
model_minus_transistor_pct.

The model's own order-of-events minimums are pessimistic, because each strobe takes the later of its measured cases.
At ss_cold the model gives 0.056 ns for write data settled, where the write bench measured 0.235 ns on the
transistors. The precharge-off figure uses the first access after an idle cycle, where en_q rises with clk.

One model run took 3.6 to 3.7 CPU minutes (user time of `signoff sim`, one thread): the control deck 46 to 62 s, the
read path 24 to 36 s, the macro read 126 to 150 s, the rest under 5 s.

The split is taken where sae reaches 0.25 V, as in the read and sense benches (Split level and offset search). The
read-path deck measures sae's lead from that level to its 50% point (t_sae_lead_ns, 0.0330 ns at tt), and the model
ends the cell's discharge that much before its own sae edge. At tt on commit 88034b8 (`signoff sim signoff/sram.toml
model --corner tt`) the read-path deck gives 301.9 mV at 0.25 V and the model 301.2 mV, where the model had given
366.9 mV against the deck's 377.2 mV at 50%. Access time and model_access (0.977%) are unchanged, since the split
only decides whether the model drives X. The ss_cold run was not repeated.

### The delay-chain fault in the model

The planted fault that leaves out two stages of the delay chain (tests/faults/delay_chain_two_stages.patch) makes sae
fire early. On a copy of commit b057a1c with the fault's patch applied, the read bench gives a split-ready
interval of -0.052 ns at tt and -0.031 ns at ff_hot (`signoff sim signoff/sram.toml read --corner tt,ff_hot`), so
order_split_ready fails. The model bench stops on the patched copy, because the read-path deck's dout never falls once
the split at sae is down to 29 mV, so it gives no figure there.

In the whole sign-off run of 2026-12-26 the fault was not caught. At ss_cold and sf_cold no output moved in one of the
reads, the read post stopped before printing anything, and signoff counts a run with no value as an error, not as a
failed row. The post now prints every figure it can measure and leaves out only the access times of such a read. On a
copy of commit 5fe996d, which brings in that post, with the fault's patch applied (`signoff sim signoff/sram.toml
read` at the five corners), every corner printed its split-ready interval, from -0.031 ns at ff_hot to -0.099 ns at
ss_cold, and order_split_ready missed at all five. read_access printed no value at ss_cold and sf_cold, which signoff
reports as not measured.

In that run the fault's five read runs went two at a time after the rest of the sign-off, 10.5 minutes at the end of
a run whose Gear checkerboard already takes about 104 minutes of CI's 120. The fault was then judged on a row of
its own, order_split_ready_ff_hot, the same read-bench figure at ff_hot alone, where the interval is smallest, so the
faulted copy needed one read run. We ran the model alone with the typical parameters and the faulted chain's
sense_start-to-sae delay from the model bench's read-path deck, 0.301 ns in place of 0.485 ns (on commit b057a1c, by a command that was not
written down). Its split-ready interval went from 0.129 to -0.054 ns, two order-of-events violations were flagged,
and the read of address 30 gave X. This run was made once outside CI.

The sense bench measures the same interval on the read path of address 30, with the same delay chain, in a run of
12.8 ns. Without mismatch at ff_hot it gave 0.127 ns, and on a copy with the fault's patch -0.015 ns (`signoff sim
signoff/sram.toml sense --corner ff_hot --samples 0` on commit 7d3bb90 and on a copy of it with the patch, on the
slower machine of Sign-off cost). The fault is now judged on a row over that figure, order_split_ready_sense_ff_hot,
so the faulted copy needs one sense run, about a quarter of a read run's time, and the sign-off one sense run more.
The read-bench row order_split_ready_ff_hot, kept only for the fault, is gone; order_split_ready still holds the
interval in the whole macro at every corner.

### Failures met

- **dout unknown after reset.** The first model cleared dout on the falling edge of rst_n, which never comes when
  reset is held from time 0. dout is now cleared while rst_n is low, as the latch does.
- **wl_en unknown in the first cycle.** The stand-in cells left their outputs unknown until the input moved, so the
  done flop never saw clk_word low and wl_en stayed X through the first write. Each stand-in now starts from its
  input's value at time 0.
- **A run that mixed two versions.** The first ss_cold run was started before the model's report lines were renamed,
  and the bench stopped with "order_violations missing". Rerun; both corners above come from the committed sources.
