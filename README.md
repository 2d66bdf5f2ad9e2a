# sram32x8

sram32x8 is a 256-bit single-port 6T SRAM macro, 32 words of 8 bits, on IHP SG13G2 with the 1.2 V sg13_lv
devices. It serves the ECG and motion DSP of a wearable patch, which wakes, reads and writes a frame in a burst and
sleeps. One access takes one cycle of a 100 MHz clock, and read access at 1.2 V is the main figure. The supply range
is 1.08 to 1.32 V and the die runs at 0 to 70 C.

The wordline, precharge and write drivers are not sized by hand. `generator/drivers.py` reads each driver's load
from the netlists, takes its width from the target edge at the slow corner, and takes its finger count, contacts,
Via1 and Metal1 width from the peak drain current of the sized driver in a transient at the fast corner. Every other
block is hand-written SPICE sized from gm/ID and delay tables that `tables/gmid.py` and `tables/delay.py` build from
ngspice sweeps.

The core of the critical path is drawn: sram_core holds column 0 of bit 0, the mux, sense amplifier and write driver
of slice 0, row 15's decoder stage and wordline driver, and the precharge driver. `layout/` draws it with gdstk
(the generator draws its three drivers from its own sizing), and every macro bench simulates the core extracted from
that layout with capacitance only. The rest of the macro is schematic, with wire loads estimated at the drawn
bitcell pitch of 3.39 by 1.19 um. The core measures 28.0 by 59.9 um (1678 um2, signoff figure
sram_core.area_um2).

![sram_core layout](doc/sram_core_layout.png)

## Block diagram

```
            clk rst_n en we addr[4:0] din[7:0]
                          |
                 +--------v---------+   a[4:1]   +------------+  pl_n/ph_n  +-----------+ +-----------+
                 |    sram_ctrl     |----------->| predecoder |------------>| dec_final |-| wl_driver |--> wl[15:0]
                 |  (kit cells)     |   wl_en    | + dummy    |             | x16       | | x16       |
                 |                  |----------->| NAND3      |             +-----------+ +-----------+
                 |                  | sense_start|            |--sense_track_n--> delay_chain --> sae
                 |                  |            |            |<------ stop_n, also to col_select, ends a read
                 |                  |<---------------------------------------------------------------+
                 |                  |   a0       +------------+                                      |
                 |                  |----------->| col_select |--> cs0 cs0_n cs1 cs1_n               |
                 |                  |   pre_n    +------------------+                                |
                 |                  |----------->| precharge_driver |--> pre_n                       |
                 |                  | we_en d[7:0]                                                   |
                 +------------------+-----+                                                          |
                                          v            8 slices (bit 0 in sram_core)                 |
             +-------------------------------------------------------------------------------+      |
             | column 2b (16 cells) | column 2b+1 (16 cells) | colmux | write_driver | sense_amp |<-----+
             +-------------------------------------------------------------------------------+
                                          | sa_out sa_out_n
                                     dout_latch x8 --> dout[7:0]
```

## Results

The figures below are for the macro whose write enable comes from a kept sg13g2_buf_8 and acts as the wordline
opens, with the controller's clock tree held to sg13g2_buf_2 and sg13g2_buf_4. Every figure in the table comes from
the whole `.ci/run` of commit 0e5f0cd (2026-12-31, clean clone with the shared documents beside it, empty HOME,
CI=true), from its folders build/signoff/sram and build/signoff/sram_core. That run ended SIGNOFF PASS for sram_core
and for the macro: every spec row met (28 of 28 items) and every planted fault caught (3 of 3). It took 108.5
minutes of wall time and 826.4 CPU minutes on 8 cores, within CI's 120 minutes on that day's machine but past the
budget of 100 minutes and 600 CPU minutes (open list, ci_time). Its decks are those of commit c34fa1c, whose whole run
on 2026-12-30 gave the same corner table and plots in 171.8 minutes. Some runs in
the documents name commits that are not in the history; the design notes' opening lines list them and say where their
work went. Every transistor bench simulates the control logic as the OpenROAD flow delivers it
(circuits/sram_ctrl_routed.sp). Macro figures come from the whole macro with
sram_core extracted from its layout (capacitance only) and every other block from its schematic, with wire loads
at the drawn pitch. The write driver of each undrawn slice carries the drawn driver's own wiring on we_en and d, as
sram_core's extraction gives it. The write bench with a drawn core in every slice puts sram_core in all eight
slices. Corners: tt (1.2 V, 25 C), ss_cold (1.08 V, 0 C, wcs wires), ff_hot (1.32 V, 70 C, bcs wires), sf_cold (1.08
V, 0 C), fs_hot (1.08 V, 70 C).

| figure | limit | result | where | source | status |
|---|---|---|---|---|---|
| checkerboard and inverse, typical | 512 bits | 512 bits | tt | extracted core | met |
| checkerboard and inverse, every corner, 2 mismatch draws | 512 bits | 512 bits in all 10 draws | all corners | extracted core | met |
| outputs moving during writes, the same 10 draws | 0 bits | 0 bits | all corners | extracted core | met |
| read access, clock edge to valid data | at most 5.0 ns | 2.40 ns (tt 1.57, sf_cold 1.93, fs_hot 2.02, ff_hot 1.18) | ss_cold | extracted core | met |
| sae to the read's wordline falling, project row | at most 0.3 ns | 0.26 ns (tt 0.16, ff_hot 0.10) | ss_cold | extracted core | met |
| write, wordline 50% to storage nodes crossing | at most 2.0 ns | 0.56 ns (tt 0.37) | ss_cold | extracted core | met |
| the same, a drawn core in every slice, 5 mismatch draws at sf_cold and 2 elsewhere | at most 2.0 ns | 0.59 ns (sf_cold 0.51) | ss_cold | a drawn core in every slice | met |
| drawn cells a write leaves unflipped, the same runs (300 writes of each value at sf_cold) | 0 | 0 | every corner | a drawn core in every slice | met |
| read noise margin, mean minus 3 sigma, 30 draws | at least 80 mV | 166.8 mV | fs_hot | schematic (bitcell alone) | met |
| split at sense enable (sae at 0.25 V) minus offset, 3 sigma, stored 1 | at least 50 mV | 165.3 mV (30 draws a corner) | ss_cold | extracted core | met |
| the same, stored 0 | at least 50 mV | 145.5 mV (30 draws a corner) | ss_cold | extracted core | met |
| read energy per access, 100 MHz | at most 4 pJ | 2.67 pJ (goal 1.5 pJ, open) | tt | extracted core | met |
| write energy per access, 100 MHz, every cell written flipping (not specified) | | 3.03 pJ | tt | extracted core | printed |
| standby leakage | at most 2 uA | 1.60 uA | ff_hot | extracted core | met |
| core write, wordline to cell flip (sram_core alone) | at most 2.0 ns | 0.115 ns (tt 0.073) | ss_cold | extracted core | met |
| model access time against transistors | within 10% | 0.93% (model 1.553 ns, transistors 1.568 ns); ss_cold 0.96% | tt | model against the macro with the extracted core | met |
| sequencer, March C- around the model, failed checks | 0 | 0 | | model and sram_ctrl in Icarus | met |
| sequencer reset test, outputs unknown after reset | 0 | 0 | | sram_ctrl in Icarus | met |
| sequencer through the stock OpenROAD flow, routing violations | 0 | 0 | | routed sram_ctrl | met |
| sequencer worst slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.102 ns slow, 0.024 ns fast | | routed sram_ctrl, OpenSTA | met |
| stretch: read access, extracted core | at most 2.0 ns | 1.57 ns | tt | extracted core | met |

"Extracted core" means the macro with sram_core extracted from its layout and the rest from the schematic. The read
bench also prints the stages of the address-30 read. At tt they are clk to wl_en 0.78 ns, wl_en to wordline 0.25 ns,
wordline to sae 0.23 ns and sae to dout 0.30 ns. The routed controller's clock tree, input buffers and slower
word-delay gate make clk to wl_en 0.28 ns longer than on the Yosys netlist. The splits are taken where sae reaches
0.25 V, below the sense tail's threshold at every corner, so that they hold only what the cell has discharged: 315 mV
(stored 1) and 285 mV (stored 0) at tt, 247 and 217 mV at ss_cold. The delay chain's stop_n ends the read's wordline
and column select directly. The wordline falls 0.16 ns after sae at tt and 0.26 ns at ss_cold, and the selected
data line stops at 0.53 V at tt, where it used to reach 0 V. The half-selected columns, which have no data line,
still swing rail to rail, so the read energy hardly moved (design notes, The wordline ended at sense). The five
order-of-events intervals stay positive at every corner. Their smallest values are 0.33 ns (precharge off, ff_hot),
0.30 ns (address settled, ff_hot), 0.07 ns (split ready, to sae at 0.25 V, sf_cold), 0.12 ns (write data settled,
ff_hot) and 0.49 ns (precharge on, ff_hot).

![Read of address 30 at tt](doc/read_tt.png)

The plot shows the read of address 30 holding 0xA5 at tt, drawn by `doc/plot_read.py` from the read bench of the
`.ci/run` of commit b280862; drawn again from the runs of commits c34fa1c and 0e5f0cd it is the same pixel for pixel.
The datasheet (`doc/datasheet.md`) gives the pins, timing, corner table and plots of the run of commit 0e5f0cd.

## Ports

| port | direction | description |
|---|---|---|
| clk | input | rising edge starts an access; 100 MHz, 50% duty |
| rst_n | input | asynchronous reset of the control logic and the output latches, active low |
| en | input | access enable, sampled at the rising edge |
| we | input | write when high, read when low, sampled |
| addr[4:0] | input | word address, sampled; addr[4:1] is the row, addr[0] the column of each bit |
| din[7:0] | input | write data, sampled |
| dout[7:0] | output | read data, held through writes and idle cycles until the next read; 0 after reset |
| vdd | supply | periphery, 1.08 to 1.32 V |
| vdda | supply | bitcell array, at vdd |
| vddc | supply | control logic, at vdd |
| vss | supply | ground |

The three supplies are separate pins so that the standby bench can read each current. They are meant to be tied
together outside the macro.

## Building and testing

The project needs ngspice 45 with the kit's OSDI models, Yosys with read_slang, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest, NumPy and gdstk, the IHP SG13G2 kit under `PDK_ROOT`,
and `signoff`, the project's sign-off command. `make plots` also needs ImageMagick's `magick`. Only a run of `signoff` whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt` if one is missing, builds every generated view from source (tables, drivers, the controller's Yosys and routed netlists, top netlist, bench stimulus) under `build/rebuilt`, draws sram_core, then runs the read bench at typical and prints its figures (13 to 31 minutes on a fresh clone: 13.5 minutes for commit 0e5f0cd with an empty HOME and the packages already installed, with nothing beside it, on 2026-12-31, and 30.5 minutes for commit c34fa1c the same way while that commit's whole `.ci/run` used every core on 2026-12-30; each printed access 1.5725 ns at tt) |
| `make layout` | draws sram_core into `build/gds/sram_core.gds` when a layout or generator script, a table or a netlist has changed since (about 2 minutes, most of it the generator's sizing) |
| `make sae-times` | runs the read bench at the five corners at once and writes their sae times into `benches/sae_times.csv`, from which `benches/sequences.py` places the checkerboard's step windows (about 15 minutes) |
| `make flow` | takes sram_ctrl through the stock OpenROAD flow on 2 threads in `build/flow`, times it at the slow and fast Liberty corners and prints the routing violations and both slacks (about a minute) |
| `make logic` | runs the sequencer's Icarus benches (the reset test, and the March C- bench around the real-number model) and prints their figures |
| `make rules` | measures LU.b and the wide-metal spacing rules on the core with `layout/rules.py` |
| `make signoff` | `signoff run` on the core's configuration and then on the macro's, one after the other |
| `make test` | builds the views and draws the core side by side, then starts `signoff run` on `signoff/sram.toml` (the macro) and, beside it, runs the unit tests, the own rule check and `signoff run` on `signoff/sram_core.toml` (the drawn core alone), whose logs it prints from `build/logs` as each ends; it fails if any of them fails |
| `make crossings` | outside CI: the read, write, rnm and sense benches at the five crossings the corners leave out |
| `make write-draws` | outside CI: the write bench with a drawn core in every slice, five mismatch draws (300 writes of each value) at each of the five corners, where the sign-off takes five at sf_cold and two elsewhere (53 minutes and 319 CPU minutes on 8 cores for commit 9edc508, beside the five read runs of `make sae-times`) |
| `make layout-png` | redraws `doc/sram_core_layout.png` with KLayout's Python module (`PYTHON_EXE`) |
| `make plots` | redraws the datasheet's plots from the sign-off run in `RUN` (default `build/signoff/sram`) with ImageMagick's `magick`, and prints its corner table |

`.ci/run` calls `make test` and prints `signoff/pending`.

The `.ci/run` of commit 0e5f0cd (2026-12-31, clean clone with the shared documents beside it, empty HOME, CI=true, 8
cores, nothing else started on the machine while it ran) ended SIGNOFF PASS for sram_core and for the macro and took
826.4 CPU minutes (user and system time of the whole run) in 108.5 minutes of wall time: within CI's 120 minutes on
that day's machine, past the budget of 600 CPU minutes and 100 minutes (open list, ci_time). The same decks took
1256.0 CPU minutes in 171.8 minutes in the run of commit c34fa1c on 2026-12-30, and, but for the sense bench's
repeated loads, 1211.6 in 157.4 and 1166.8 in 151.0 in the runs of commits 00ab72e and b280862 on 2026-12-29; the
`.ci/run` of commit df48433, on the decks before the write-enable repair and the write bench with a drawn core in
every slice, took 550.3 CPU minutes in 73.0 minutes (design notes, Sign-off cost). So the machine's speed from day to day moves the
total by more than any cut made. Each ngspice run is one thread,
and a run's time is the time from its deck to the end of its log (for a command bench, the span of its folder's
files). Device counts are the sg13_lv transistors of each bench's deck in these runs, with the subcircuits
flattened (rnm's from the run of commit 7d3bb90), and the times are those of the run of commit 0e5f0cd.

| configuration | bench or check | devices | runs | time a run | CPU minutes |
|---|---|---|---|---|---|
| sram | checkerboard, Gear at trtol 30 with step windows after each read | 3394 | 11 | 40.2 to 52.2 min | 494.3 |
| sram | sense (150 draws and one run without mismatch at ff_hot), loads lumped | 623 | 151 | 0.6 to 1.3 min | 133.8 |
| sram | write with a drawn core in every slice (5 draws at sf_cold, 2 at each other corner), trapezoidal | 3294 | 13 | 6.5 to 9.7 min | 94.9 |
| sram | read | 3394 | 5 | 8.3 to 9.1 min | 43.2 |
| sram | write | 3394 | 5 | 3.8 to 4.6 min | 21.8 |
| sram | model (block runs, Icarus, whole-macro read) | | 2 | 7.8 and 8.2 min | 16.0 |
| sram | energy (six reads and six writes) | 3394 | 1 | 12.2 min | 12.2 |
| sram | standby | 3394 | 1 | 1.8 min | 1.8 |
| sram | flow | | 1 | 1.7 min of wall time on 2 threads | not read (at most 3.5) |
| sram | logic (Icarus) | | 1 | under 1 s | 0.0 |
| sram | rnm | 12 | 150 | under 1 s | 1.0 |
| sram | faults | | 3 | 63 s of wall time | not read |
| sram_core | core_write, DRC, LVS, extraction and the two layout faults | | | about 7 min of wall time | not read |

The checkerboard runs set the wall time. Eleven runs fill eight cores twice, so a whole run takes at least two
checkerboard runs one after the other. In the run of commit 0e5f0cd the macro's runs started 1.7 minutes in; the
first eight checkerboard runs ran at once, 40.2 to 44.9 minutes each, and ended 41.8 to 46.6 minutes in; the last
three, 51.1 to 52.2 minutes each beside the read, write and sense runs, ended 93.5 to 95.2 minutes in. The write runs
with a drawn core in every slice started after the sense runs, 86.5 to 100.8 minutes in, and the last ended 107.4
minutes in, before the faults. The same first eight took 68.1 to 78.5 minutes a run on 2026-12-30, 57.8 to 65.3 on
2026-12-29 and 41.0 to 43.8 on 2026-12-28. Where the
difference lies was not found: eight copies of a short checkerboard deck side by side cost each about a tenth more than one alone (design notes, Sign-off cost, Cost
of a time point). The checkerboard deck runs Gear at trtol 30 with a breakpoint every 0.1 ns from 0.8 to 2.6 ns after
the rising edge of each read, placed from the read bench's sae times at the five corners. With those settings the eleven
sign-off runs of each whole run ran to the end with every bit right, and so did further runs with other seeds: twelve on
the routed controller before the wordline stop, eight after it and six with windows after the reads alone (design notes,
Stop rate of the checkerboard settings, Step windows on the reads alone). Windows narrowed to each supply's own corners
stopped tt draw 2 and were not kept. A machine with two cores cannot run the sign-off within CI's 120 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written block a file; `sram32x8.sp`, `sram32x8_flat.sp` and `column_wires.sp` are typed out by `top.py`, and `sram_ctrl.sp` (Yosys) and `sram_ctrl_routed.sp` (the flow's routed netlist, which the benches simulate) by `synth/to_spice.py` |
| `generator/` | the driver generator, the three driver subcircuits it writes, and `draw.py`, which draws them |
| `layout/` | gdstk scripts of the drawn core, one a block, `sram_core.py` placing and wiring them, and `rules.py` |
| `tables/` | gm/ID and gate delay tables with their generators |
| `rtl/`, `synth/` | sram_ctrl in SystemVerilog, its Yosys script and the SPICE writer, and the real-number model of the macro |
| `flow/` | the stock OpenROAD flow on sram_ctrl: run script, configuration, SDC, hooks and the sign-off timing script |
| `benches/` | ngspice decks, their stimulus (typed out by `sequences.py`) and the scripts that compute figures from waveforms |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | design review, design notes, the datasheet and the scripts that draw its plots |
