# sram32x8 datasheet

sram32x8 is a 256-bit single-port 6T SRAM, 32 words of 8 bits, on IHP SG13G2 with the 1.2 V sg13_lv devices. It
serves the ECG and motion DSP of a wearable patch, which wakes, reads or writes a frame in a burst and sleeps. Every
access takes one cycle of a 100 MHz clock. The array is 16 rows by 16 columns with a 2:1 column mux, so each of the 8
bits has one latch-type sense amplifier and one write driver. The wordline, precharge and write drivers are sized by
a generator from their load and target edge, with the finger count taken from their peak current at the fast corner.
A read is timed by an inverter delay chain that starts with the wordline path and ends the wordline. The core of the critical path
(column 0 of bit 0, its mux, sense amplifier and write driver, row 15's last decoder stage and wordline driver, and
the precharge driver) is drawn, and the rest of the macro is schematic. The control logic is simulated as the
OpenROAD flow delivers it, with its clock tree and added buffers.

## Operating range

| parameter | range |
|---|---|
| supply (vdd, vdda, vddc) | 1.08 to 1.32 V |
| die temperature | 0 to 70 C |
| clock | 100 MHz, 50% duty |

The sign-off corners cover the range as follows.

| corner | process | supply | temperature | wire and resistor corner |
|---|---|---|---|---|
| tt | tt | 1.20 V | 25 C | typical |
| ss_cold | ss | 1.08 V | 0 C | wcs |
| ff_hot | ff | 1.32 V | 70 C | bcs |
| sf_cold | sf | 1.08 V | 0 C | typical |
| fs_hot | fs | 1.08 V | 70 C | typical |

## Pins

| pin | direction | description |
|---|---|---|
| clk | input | the rising edge starts an access |
| rst_n | input | asynchronous reset of the control logic and the output latches, active low |
| en | input | access enable, sampled at the rising edge of clk |
| we | input | write when high, read when low, sampled |
| addr[4:0] | input | word address, sampled. addr[4:1] selects the row and addr[0] the column of each bit |
| din[7:0] | input | write data, sampled |
| dout[7:0] | output | read data, held through writes and idle cycles until the next read, 0 after reset |
| vdd | supply | periphery |
| vdda | supply | bitcell array |
| vddc | supply | control logic |
| vss | supply | ground |

The three supplies are separate pins only so that the standby bench can read each current. They must be tied
together outside the macro.

## Timing

```
                 read of A                      write of B                  idle
              |<---------- 10 ns --------->|<---------- 10 ns --------->|
clk       ____/^^^^^^^^^^^^^\_____________/^^^^^^^^^^^^^\_____________/^^^^^^
en, we  ==X===================X===========================X=================
          |   en=1, we=0      |      en=1, we=1           |   en=0
addr, din ==X== A ==============X== B, data ================X==================
dout      ========== old ======X== word A ==================================
              |<- access ->|
```

Inputs are sampled at the rising edge of clk. Every bench changes them at the falling edge before their cycle and
holds them for half a cycle after the rising edge (5 ns of setup and 5 ns of hold), through a kit buffer
(sg13g2_buf_2) driven by a 50 ps ramp. Setup and hold times of the macro's inputs have not been characterised. dout
changes only in a read, after sae of that read, and keeps its word through writes and idle cycles. Each output was
loaded with 5 fF of wire and the input of a kit delay gate (sg13g2_dlygate4sd3_1, 1.50 fF), which stands for the D
pin of a sg13g2_dfrbp_1 (1.55 fF).

Within a read, pre_n rises to end the precharge, wl_en rises once the registered address has settled, the wordline
and the column mux open, and sae fires the sense amplifiers after the delay chain. The chain's stop_n falls one
stage before sae and ends the wordline and the mux in the predecoder and the column select: the wordline falls 0.16
ns after sae at tt and 0.26 ns at ss_cold. The selected data line stops near 0.5 V, while the half-selected
columns' bitlines, which carry no data line, still swing to 0 V. The done register of the control logic then holds
wl_en low for the rest of the cycle. When clk falls, pre_n falls after every wordline and column select is low, and the bitlines and data lines
are precharged during the low phase. A write opens the wordline and mux until clk falls. we_en rises after the
column select and the write data and 0.10 to 0.14 ns after the wordline, with a 10 to 90% edge of 0.08 to 0.17 ns
over the corners, so the write driver pulls before the selected cell has discharged much of its own bitline (read
off the saved waveforms of the write bench at each corner, `signoff sim signoff/sram.toml write --corner C` on the
circuits of commit b42db6b, a commit not in the history whose work is in commit c34fa1c, extracted core; the
design notes' opening lines list such commits).

![Read of address 30 at tt](read_tt.png)

![Read of address 30 at ss_cold](read_ss_cold.png)

The two plots show the read of address 30 holding 0xA5 (bit 0 goes from 0 to 1) in the read bench, at tt and at
ss_cold, with the data lines of bit 0 at the sense amplifier.

| interval, read and write benches | smallest over the corners | at | limit |
|---|---|---|---|
| pre_n rises before the first wordline or column select | 0.33 ns | ff_hot | at least 0 |
| last predecoder input settles before wl_en rises | 0.30 ns | ff_hot | at least 0 |
| split at the sense amplifier reaches 110 mV before sae reaches 0.25 V | 0.07 ns | sf_cold | at least 0 |
| write data and column select settle before we_en rises | 0.12 ns | ff_hot | at least 0 |
| last wordline and column select fall before pre_n falls | 0.49 ns | ff_hot | at least 0 |

## Results

The decks and circuits are those of commit 0e5f0cd (the same as commit c34fa1c's): we_en comes from a kept
sg13g2_buf_8 and acts as the wordline opens, the write driver of each undrawn slice carries the drawn driver's wiring
on we_en and d, and the controller's clock tree is held to sg13g2_buf_2 and sg13g2_buf_4. Every figure in the tables
below comes from the whole `.ci/run` of commit 0e5f0cd (clean clone with the shared documents beside it, empty HOME,
CI=true, 2026-12-31). It ended SIGNOFF PASS for sram_core and for the macro, with every spec row met (28 of 28 items)
and every planted fault caught (3 of 3), in 108.5 minutes, within CI's 120 on that day's machine but past the budget
of 100 minutes (Open items). The run of commit c34fa1c on 2026-12-30 gave the same corner table and plots. "Extracted core" means the whole macro with
sram_core extracted from its layout (capacitance only) and every other block from its schematic, with wire loads estimated at the drawn pitch, the
drawn write driver's own wiring on we_en and d in every slice, and the control logic as the OpenROAD flow delivers
it. "A drawn core in every slice" is the write bench in which all eight slices are sram_core. signoff marks the
macro's rows "on the schematic" because the macro's configuration is of kind models, but every macro deck includes
the extracted sram_core. The split at sense enable is taken where sae reaches 0.25 V, below the sense tail's
threshold at every corner.

| row of the specification | limit | figure | worst corner | source | run | status |
|---|---|---|---|---|---|---|
| read access, clock edge to valid data, every corner | at most 5.0 ns | 2.40 ns | ss_cold | extracted core | read | met |
| write, wordline at 50% to storage nodes crossing, every corner | at most 2.0 ns | 0.56 ns | ss_cold | extracted core | write | met |
| read noise margin, mean minus 3 sigma, worst corner | at least 80 mV | 166.8 mV | fs_hot | schematic (bitcell alone, 30 samples) | rnm | met |
| split at sense enable minus offset at 3 sigma, stored 1 | at least 50 mV | 165.3 mV | ss_cold | extracted core (30 samples) | sense | met |
| the same, stored 0 | at least 50 mV | 145.5 mV | ss_cold | extracted core (30 samples) | sense | met |
| read energy per access, typical, 100 MHz | at most 4 pJ | 2.67 pJ (goal 1.5 pJ, open) | tt | extracted core | energy | met |
| standby leakage, fast corner, 1.32 V, 70 C | at most 2 uA | 1.60 uA | ff_hot | extracted core | standby | met |
| model access time within 10% of transistors, tt and slow corner | at most 10% | 0.96% at ss_cold (model 2.350 ns, transistors 2.373 ns); 0.93% at tt | ss_cold | model against the macro with the extracted core | model | met |
| stretch: read access at typical, extracted | at most 2.0 ns | 1.57 ns | tt | extracted core | read | met |

The project adds rows for the function of the whole macro and for the order of events.

| row | limit | figure | where | source | run | status |
|---|---|---|---|---|---|---|
| checkerboard and inverse, typical | 512 bits | 512 bits | tt | extracted core | checkerboard | met |
| checkerboard and inverse, 2 mismatch draws at every corner | 512 bits | 512 bits in all 10 draws | every corner | extracted core | checkerboard | met |
| output bits moving during a write, the same 10 draws | 0 bits | 0 bits | every corner | extracted core | checkerboard | met |
| drawn cells that a write leaves unflipped, 5 mismatch draws at sf_cold (300 writes of each value) and 2 at each other corner | 0 | 0 | every corner | a drawn core in every slice | write_mismatch | met |
| slowest write of the same runs, wordline at 50% to storage nodes crossing | at most 2.0 ns | 0.59 ns (sf_cold 0.51) | ss_cold | a drawn core in every slice | write_mismatch | met |
| address 30 read back after a write to address 31 | 16 bits | 16 bits | every corner | extracted core | write | met |
| the five order-of-events intervals | at least 0 ns | see Timing | ff_hot | extracted core | read, write | met |
| sae to the fall of the read's wordline | at most 0.3 ns | 0.26 ns (tt 0.16, ff_hot 0.10, sf_cold 0.19, fs_hot 0.20) | ss_cold | extracted core | read | met |
| core write, drawn core alone | at most 2.0 ns | 0.115 ns | ss_cold | extracted (sram_core alone) | core_write | met |
| sequencer self-checking bench (March C- around the model), failed checks | 0 | 0 | | model and sram_ctrl RTL in Icarus | logic | met |
| sequencer reset test, unknown outputs | 0 | 0 | | sram_ctrl RTL in Icarus | logic | met |
| sequencer routing violations, stock OpenROAD flow | 0 | 0 | | routed sram_ctrl | flow | met |
| sequencer slack, slow and fast Liberty corners, 5% derate | at least 0 ns | 0.102 ns slow, 0.024 ns fast | | routed sram_ctrl, OpenSTA | flow | met |

The model reads as its equations: read access is the sum of clk to wl_en, wl_en to wordline, wordline to sae and sae
to dout, and the split is the cell read current times the time the wordline is on before sae reaches 0.25 V, over
the data-line capacitance. Its parameters come from block runs at the same corner, with sram_core extracted. It ends
a read's wordline and column select t_wordline_stop_ns and t_select_stop_ns after sae (0.157 and 0.153 ns at tt), as
the delay chain's stop_n does. At tt it gives an access of 1.553 ns against 1.568 ns on the transistors, and a split
of 299 mV against 291 mV in the read-path block run (the model bench at tt in the `.ci/run` of commit 0e5f0cd).

### Corner table

Every figure comes from the extracted core except the read noise margin, which is the bitcell schematic alone, and
the last two rows, which come from the write bench with a drawn core in every slice (5 draws at sf_cold, 2 at each
other corner). Read energy is specified and run at tt only, and standby current at ff_hot only. The runs are those of
the `.ci/run` of commit 0e5f0cd, and `doc/corner_table.py` printed the table from its run folder.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| read access, clk to dout (ns) | 1.57 | 2.40 | 1.18 | 1.93 | 2.02 |
| split at sae, address 30, stored 1 / 0 (mV) | 315 / 285 | 247 / 217 | 365 / 335 | 252 / 224 | 324 / 297 |
| write, wordline to cell flip (ns) | 0.37 | 0.56 | 0.29 | 0.48 | 0.45 |
| read noise margin, mean minus 3 sigma (mV) | 227.5 | 215.6 | 218.4 | 222.8 | 166.8 |
| split minus offset, 3 sigma, stored 1 / 0 (mV) | 228.7 / 205.0 | 165.3 / 145.5 | 278.1 / 257.2 | 168.2 / 150.1 | 240.4 / 219.8 |
| read energy per access (pJ) | 2.67 | not run | not run | not run | not run |
| write energy per access (pJ) | 3.03 | not run | not run | not run | not run |
| standby current (uA) | not run | not run | 1.60 | not run | not run |
| checkerboard bits correct, least of 2 draws | 512 | 512 | 512 | 512 | 512 |
| checkerboard slowest access, 2 draws (ns) | 1.59 | 2.41 | 1.19 | 1.95 | 2.04 |
| cells not written, drawn core in every slice, most in a draw | 0 | 0 | 0 | 0 | 0 |
| slowest write, drawn core in every slice, over the draws (ns) | 0.39 | 0.59 | 0.30 | 0.51 | 0.47 |

The read access row is judged on the read bench without mismatch. The checkerboard's mismatch draws read within
0.02 ns of it (2.41 ns at ss_cold), far inside the 5.0 ns limit. The bits-correct row comes from each run's own
figures, and the run's note says that function is 512 in every sample.

Read energy at tt splits into 1.46 pJ in the periphery, 1.21 pJ in the routed control logic and less than 0.001 pJ
from the array supply. A write in which every cell written flips takes 3.03 pJ at tt: 1.35 pJ in the periphery,
1.64 pJ in the control logic and 0.04 pJ from the array supply. Standby current at ff_hot splits into 0.73 uA in the
periphery, 0.65 uA in the control logic and 0.23 uA in the array, and the smallest storage-node difference over the
array stays at 1320 mV.

![Read access by stage at every corner](access_corners.png)

The access plot stacks the four stages of the address-30 read (clk to wl_en, wl_en to wordline, wordline to sae,
sae to dout) and marks the slowest read of the bench, which is the figure of the row.

![Split at sense enable and sense-amplifier offset](sense_margin.png)

The sense bench runs the address-30 read path (predecoder with its dummy NAND3, row 15, col_select, sram_core with
column 1, the precharge driver and the delay chain, with the other seven slices' column muxes, sense amplifiers and
output latches and row 15's other cells as load, each set of copies lumped as one copy of the block's kit devices
with m set to the count) with 30 mismatch samples a corner. In each sample it prints the split at sae for a stored 1 and a stored 0 and the offset of
sram_core's own sense amplifier, found by a search in the same run. The offset has a mean of -2.8 to -3.5 mV and a
sigma of 13.8 to 14.8 mV over the corners, where the run of commit 58c11a6 gave 1.6 to 2.1 and 10.8 to 12.7 mV. The
sense amplifier is unchanged, but each draw's offset differs from that run's, so the draws themselves differ. We did
not check how signoff assigns them to the devices.

![Read butterfly at fs_hot](rnm_butterfly.png)

The butterfly shows the 30 samples of the bitcell at fs_hot, the row's worst corner, with the largest square in
each lobe of the weakest sample. The bench sweeps q in one cell and qb in a second one, with the wordline high and
both bitlines at vdd. Because the extraction is capacitance only and a DC sweep ignores capacitance, the drawn cell
would give the same curves apart from its junction areas.

## Stability and start-up

These rows do not apply, because the macro contains no feedback amplifier and no self-biased block. It holds static
CMOS logic (the control logic in kit cells, the decoder and the generated drivers), the 6T bitcells, the
transmission-gate column mux, an inverter delay chain, the NAND SR output latches and eight clocked sense
amplifiers. A sense amplifier is a cross-coupled latch whose tail conducts only while sae is high. While sae is low
its isolation devices let its nodes follow the precharged data lines, so it is reset every cycle and has no bias
point to start and no loop to compensate. The macro has no
reference, bias generator or regulator. The state of the cells and latches at power-up is set in the benches by .ic
on every storage node and by rst_n, and the output latches read 0 after reset.

## Area and layout

The drawn core, sram_core, measures 28.02 by 59.90 um (1678 um2, figure sram_core.area_um2 of the core's run). The
bitcell is 3.39 by 1.19 um. The kit's DRC finds no violation, LVS matches 149 devices and 36 ports, and the
capacitance-only extraction gives 136.1 fF of wiring. The rest of the macro is not drawn, so the area of the whole
macro is not known.

![sram_core layout](sram_core_layout.png)

## Simulation cost

The `.ci/run` of commit 0e5f0cd (2026-12-31) took 826.4 CPU minutes (user and system time of the whole run) in 108.5
minutes on 8 cores: within CI's 120 minutes on that day's machine, past the budget of 600 CPU minutes and 100 minutes.
Its eleven checkerboard runs took 40.2 to 52.2 minutes each (494.3 CPU minutes), on Gear at trtol 30 with step
windows after each read; they fill the 8 cores twice, so the whole run takes at least two of them one after the
other. The same decks took 171.8 minutes and 1256.0 CPU minutes in the `.ci/run` of commit c34fa1c (2026-12-30),
with checkerboard runs of 68.1 to 78.5 minutes, and the checkerboard decks took 57.8 to 65.3 minutes a run on
2026-12-29: the machine's speed from day to day moves the total by more than any cut made. In the run of commit
0e5f0cd the 151 sense runs, with their loads lumped, took 133.8 CPU minutes and the 13 runs of the write bench with a
drawn core in every slice 94.9, ending last. The README gives the table of every bench. A machine with two cores
cannot run the sign-off within CI's 120 minutes.

## Open items

The open list holds:

- **Sign-off time.** The whole `.ci/run` on the present decks ended SIGNOFF PASS for sram_core and for the macro
  twice on 8 cores of this machine: in 108.5 minutes and 826.4 CPU minutes (commit 0e5f0cd, 2026-12-31) and in 171.8
  minutes and 1256.0 CPU minutes (commit c34fa1c, 2026-12-30). Both are past the budget of 100 minutes and 600 CPU
  minutes, and the second is past CI's 120.
  The eleven checkerboard runs alone take two waves of 40 to 78 minutes each, as the machine goes (Simulation
  cost). A run costs its transistors times its Newton iterations, and no integration setting tried cuts the
  iterations a time point (design notes, Sign-off cost).

- **Sense bench cost.** A sense run takes 61 s of CPU at tt alone on this machine (2026-12-30), against an aim of
  25 s. Six attempts are recorded in the design notes (sections Sense bench cost and Sign-off cost). The fourth, the
  trapezoidal rule, and the sixth, the loads lumped as kit devices (a quarter to a third less CPU a run), are taken,
  which still leaves the aim out of reach.
- **Delay-chain fault and the model.** The fault's patch now feeds the sae driver from the chain's first stage. It is
  judged on the split-ready interval of the sense bench at ff_hot without mismatch (row
  order_split_ready_sense_ff_hot), taken where sae reaches 0.25 V: -0.028 ns on a patched copy against 0.092 ns
  without the fault, outside CI. The architecture has it caught by a row of the model bench; its move of the model's
  figures was shown once outside CI, because the model bench gives no figure on the faulted copy.
- **Read energy goal.** The wordline now ends 0.16 ns after sae at tt, but a read still takes 2.67 pJ against the
  architecture's goal of 1.5 pJ. 1.21 pJ of it is the control logic, and the half-selected columns' bitlines still
  swing rail to rail in the 0.39 ns that the wordline is open.
- **Sense and read benches apart.** Without mismatch at ss_cold the sense bench's splits lie 16.7 mV below the read
  bench's, against the 5 mV that the architecture asks for. The gap appeared with the routed controller.
- **The read path as built.** The sae driver sized by the generator is built but not taken, because it made each
  checkerboard run about 10% longer; its branch predates the wordline stop. The sense bench's offset is searched on
  1 kOhm sources, not on the data lines' own load. The drawn column mux couples the other column unequally into the
  data lines (stored-1 and stored-0 splits about 30 mV apart at tt), and the current rule stops at each driver's
  edge. The replica-bitline option is not built.
- **Netlist of the sign-off tool.** The netlist that signoff writes defines bitcell twice, so ngspice would refuse
  m= on it. The project uses no m= on its own subcircuits, so no figure depends on it.
- **Not characterised.** Input setup and hold times, the earliest change of dout after a clock edge, and the area of
  the whole macro are not measured. The macro ships no Liberty view.
