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
are precharged during the low phase. A write opens the wordline and mux until clk falls, and we_en rises after the
column select and the write data.

![Read of address 30 at tt](read_tt.png)

![Read of address 30 at ss_cold](read_ss_cold.png)

The two plots show the read of address 30 holding 0xA5 (bit 0 goes from 0 to 1) in the read bench, at tt and at
ss_cold, with the data lines of bit 0 at the sense amplifier.

| interval, read and write benches | smallest over the corners | at | limit |
|---|---|---|---|
| pre_n rises before the first wordline or column select | 0.32 ns | ff_hot | at least 0 |
| last predecoder input settles before wl_en rises | 0.30 ns | ff_hot | at least 0 |
| split at the sense amplifier reaches 110 mV before sae reaches 0.25 V | 0.07 ns | ff_hot | at least 0 |
| write data and column select settle before we_en rises | 0.26 ns | ff_hot | at least 0 |
| last wordline and column select fall before pre_n falls | 0.48 ns | ff_hot | at least 0 |

## Results

The decks and circuits are those of commit eb79da0. The delay chain ends each read's wordline at sense, and the
sense bench's second read comes 2.0 ns after the first. The whole `.ci/run` of commit df48433 (clean clone,
2026-12-27) simulated the same circuits and decks except that sense-bench timing. In it sram_core ended SIGNOFF PASS.
For the macro every row was met and every planted fault caught, but the rebuilt check failed on the step-window
file, so the macro ended SIGNOFF FAIL. That file is mended in 83afde7, and a `signoff run --only rebuilt` in a fresh
clone passed. No whole run has been made since. The macro's run folder of that run was lost afterwards (design notes,
Sign-off cost), so its checkerboard figures are those copied out during the run. The drawn core's figures come from
its run folder, and every other macro figure from single-bench runs (`signoff sim signoff/sram.toml BENCH --corner
C`) of the same circuits and decks, on the commits named in the last column:
- read at the five corners: a9c1400;
- energy: the tree of bc41514;
- write at ss_cold: the tree of bc41514;
- the model at tt: the tree of 5222206;
- sense (30 draws a corner): eb79da0;
- write at the other corners, standby, the model at ss_cold, the flow and logic: 83afde7.

Every one of these commits has the circuits and the deck that its figure depends on. The read noise margin is the
bitcell alone, unchanged since the run of commit 58c11a6, whose figure it keeps. "Extracted core" means the whole
macro with sram_core extracted from its layout (capacitance only) and every other block from its schematic, with
wire loads estimated at the drawn pitch, and with the control logic as the OpenROAD flow delivers it. signoff marks
the macro's rows "on the schematic" because the macro's configuration is of kind models, but every macro deck
includes the extracted sram_core. The split at sense enable is taken where sae reaches 0.25 V, below the sense
tail's threshold at every corner.

| row of the specification | limit | figure | worst corner | source | run | status |
|---|---|---|---|---|---|---|
| read access, clock edge to valid data, every corner | at most 5.0 ns | 2.40 ns | ss_cold | extracted core | read, a9c1400 | met |
| write, wordline at 50% to storage nodes crossing, every corner | at most 2.0 ns | 0.81 ns | ss_cold | extracted core | write, bc41514 (other corners 83afde7) | met |
| read noise margin, mean minus 3 sigma, worst corner | at least 80 mV | 166.8 mV | fs_hot | schematic (bitcell alone, 30 samples) | rnm, .ci/run of 58c11a6 | met |
| split at sense enable minus offset at 3 sigma, stored 1 | at least 50 mV | 163.7 mV | ss_cold | extracted core (30 samples) | sense, eb79da0 | met |
| the same, stored 0 | at least 50 mV | 145.3 mV | ss_cold | extracted core (30 samples) | sense, eb79da0 | met |
| read energy per access, typical, 100 MHz | at most 4 pJ | 2.67 pJ (goal 1.5 pJ, open) | tt | extracted core | energy, bc41514 | met |
| standby leakage, fast corner, 1.32 V, 70 C | at most 2 uA | 1.58 uA | ff_hot | extracted core | standby, 83afde7 | met |
| model access time within 10% of transistors, tt and slow corner | at most 10% | 0.94% (model 1.554 ns, transistors 1.569 ns); 0.88% at ss_cold | tt | model against the macro with the extracted core | model, 5222206 and 83afde7 | met |
| stretch: read access at typical, extracted | at most 2.0 ns | 1.57 ns | tt | extracted core | read, a9c1400 | met |

The project adds rows for the function of the whole macro and for the order of events.

| row | limit | figure | where | source | run | status |
|---|---|---|---|---|---|---|
| checkerboard and inverse, typical | 512 bits | 512 bits | tt | extracted core | checkerboard, .ci/run of df48433 | met |
| checkerboard and inverse, 2 mismatch draws at every corner | 512 bits | 512 bits in all 10 draws | every corner | extracted core | checkerboard, .ci/run of df48433 | met |
| output bits moving during a write, the same 10 draws | 0 bits | 0 bits | every corner | extracted core | checkerboard, .ci/run of df48433 | met |
| address 30 read back after a write to address 31 | 16 bits | 16 bits | every corner | extracted core | write | met |
| the five order-of-events intervals | at least 0 ns | see Timing | ff_hot | extracted core | read, write | met |
| sae to the fall of the read's wordline | at most 0.3 ns | 0.26 ns (tt 0.16, ff_hot 0.10, sf_cold 0.19, fs_hot 0.20) | ss_cold | extracted core | read, a9c1400 | met |
| core write, drawn core alone | at most 2.0 ns | 0.115 ns | ss_cold | extracted (sram_core alone) | core_write, .ci/run of df48433 | met |
| sequencer self-checking bench (March C- around the model), failed checks | 0 | 0 | | model and sram_ctrl RTL in Icarus | logic, 83afde7 | met |
| sequencer reset test, unknown outputs | 0 | 0 | | sram_ctrl RTL in Icarus | logic, 83afde7 | met |
| sequencer routing violations, stock OpenROAD flow | 0 | 0 | | routed sram_ctrl | flow, 83afde7 | met |
| sequencer slack, slow and fast Liberty corners, 5% derate | at least 0 ns | 0.142 ns slow, 0.071 ns fast | | routed sram_ctrl, OpenSTA | flow, 83afde7 | met |

The model reads as its equations: read access is the sum of clk to wl_en, wl_en to wordline, wordline to sae and sae
to dout, and the split is the cell read current times the time the wordline is on before sae reaches 0.25 V, over
the data-line capacitance. Its parameters come from block runs at the same corner, with sram_core extracted. It ends
a read's wordline and column select t_wordline_stop_ns and t_select_stop_ns after sae (0.157 and 0.153 ns at tt), as
the delay chain's stop_n does. At tt it gives an access of 1.554 ns against 1.569 ns on the transistors, and a split
of 299 mV against 291 mV in the read-path block run (`signoff sim signoff/sram.toml model --corner tt` on the tree of
commit 5222206).

### Corner table

Every figure comes from the extracted core except the read noise margin, which is the bitcell schematic alone. Read
energy is specified and run at tt only, and standby current at ff_hot only. The runs are those of the tables above.
`doc/corner_table.py` prints the rows from the read to the standby current out of a folder that holds those runs.
The checkerboard rows are typed in from the figures copied out of the lost run folder: the two draws at fs_hot and
the second at sf_cold were not copied.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| read access, clk to dout (ns) | 1.57 | 2.40 | 1.18 | 1.93 | 2.02 |
| split at sae, address 30, stored 1 / 0 (mV) | 314 / 284 | 247 / 217 | 367 / 337 | 250 / 222 | 322 / 297 |
| write, wordline to cell flip (ns) | 0.57 | 0.81 | 0.46 | 0.69 | 0.72 |
| read noise margin, mean minus 3 sigma (mV) | 227.5 | 215.6 | 218.4 | 222.8 | 166.8 |
| split minus offset, 3 sigma, stored 1 / 0 (mV) | 229.7 / 205.7 | 163.7 / 145.3 | 278.4 / 258.0 | 168.9 / 150.2 | 240.6 / 219.7 |
| read energy per access (pJ) | 2.67 | not run | not run | not run | not run |
| write energy per access (pJ) | 3.00 | not run | not run | not run | not run |
| standby current (uA) | not run | not run | 1.58 | not run | not run |
| checkerboard bits correct, least of 2 draws | 512 | 512 | 512 | 512 | 512 |
| checkerboard slowest access, 2 draws (ns) | 1.59 | 2.41 | 1.19 | 1.95 (draw 1) | not copied |

The read access row is judged on the read bench without mismatch. The checkerboard's mismatch draws read within
0.02 ns of it (2.41 ns at ss_cold), far inside the 5.0 ns limit. The bits-correct row comes from the run's own note
that function is 512 in every sample.

Read energy at tt splits into 1.46 pJ in the periphery, 1.21 pJ in the routed control logic and less than 0.001 pJ
from the array supply. A write in which every cell written flips takes 3.00 pJ at tt: 1.47 pJ in the periphery,
1.43 pJ in the control logic and 0.09 pJ from the array supply. Standby current at ff_hot splits into 0.73 uA in the
periphery, 0.62 uA in the control logic and 0.23 uA in the array, and the smallest storage-node difference over the
array stays at 1320 mV.

![Read access by stage at every corner](access_corners.png)

The access plot stacks the four stages of the address-30 read (clk to wl_en, wl_en to wordline, wordline to sae,
sae to dout) and marks the slowest read of the bench, which is the figure of the row.

![Split at sense enable and sense-amplifier offset](sense_margin.png)

The sense bench runs the address-30 read path (predecoder with its dummy NAND3, row 15, col_select, sram_core with
column 1, the precharge driver, the delay chain and the other seven sense amplifiers as load) with 30 mismatch
samples a corner. In each sample it prints the split at sae for a stored 1 and a stored 0 and the offset of
sram_core's own sense amplifier, found by a search in the same run. The offset has a mean of -2.8 to -3.4 mV and a
sigma of 13.6 to 14.7 mV over the corners, where the run of commit 58c11a6 gave 1.6 to 2.1 and 10.8 to 12.7 mV. The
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

The `.ci/run` of commit df48433, with the wordline ended at sense, took 550.3 CPU minutes (user and system time of
the whole run) in 73.0 minutes on 8 cores, within the budget of 600 CPU minutes and 100 minutes. Its checkerboard runs
of the first wave took 33 to 35 minutes each, on Gear at trtol 30 with step windows. The README's per-bench table
is that of the `.ci/run` of commit 58c11a6 before the change (933.8 CPU minutes, 124.4 minutes), since the later run's
folders were lost. A machine with two cores cannot run the sign-off within CI's 120 minutes.

## Open items

No whole run has ended SIGNOFF PASS on the present tree. The `.ci/run` of commit df48433 met every row and caught
every fault but failed the rebuilt check, since mended (Results). The open list holds:

- **Sense bench cost.** A sense run took 46 to 48 s on a lightly loaded machine with Gear, against an aim of 25 s.
  Five attempts are recorded in the design notes (sections Sense bench cost and Sign-off cost). The fourth, the
  trapezoidal rule, is taken and cuts a run's CPU by 21 to 29% under the same load, which still leaves the aim out
  of reach.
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
