# sram32x8 datasheet

sram32x8 is a 256-bit single-port 6T SRAM, 32 words of 8 bits, on IHP SG13G2 with the 1.2 V sg13_lv devices. It
serves the ECG and motion DSP of a wearable patch, which wakes, reads or writes a frame in a burst and sleeps. Every
access takes one cycle of a 100 MHz clock. The array is 16 rows by 16 columns with a 2:1 column mux, so each of the 8
bits has one latch-type sense amplifier and one write driver. The wordline, precharge and write drivers are sized by
a generator from their load and target edge, with the finger count taken from their peak current at the fast corner.
A read is timed by an inverter delay chain that starts with the wordline path. The core of the critical path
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
and the column mux open, and sae fires the sense amplifiers after the delay chain. sae also ends the wordline and
the mux, through the done register of the control logic and the decoder, 0.55 ns after sae at tt and 0.90 ns at
ss_cold, so the bitlines of the row read swing close to rail to rail. When clk falls, pre_n falls after every wordline and column select is low, and the bitlines and data lines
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
| split at the sense amplifier reaches 110 mV before sae reaches 0.25 V | 0.07 ns | sf_cold | at least 0 |
| write data and column select settle before we_en rises | 0.26 ns | ff_hot | at least 0 |
| last wordline and column select fall before pre_n falls | 0.49 ns | ff_hot | at least 0 |

## Results

Every figure comes from the `.ci/run` of commit 58c11a6 in a clean clone on 2026-12-27, with the run folders under
build/signoff/sram (the macro) and build/signoff/sram_core (the drawn core alone). In that run both ended SIGNOFF
PASS: every row was met and every planted fault caught. The run took 124.4 minutes of wall time on an 8-core
machine. The plots are drawn from these runs by `make plots`. "Extracted core" means the whole macro with sram_core
extracted from its layout (capacitance only) and every other block from its schematic, with wire loads estimated at
the drawn pitch, and with the control logic as the OpenROAD flow delivers it. The signoff table of the macro marks
its rows "on the schematic" because the macro's configuration is of kind models, but every macro deck of this run
includes the extracted sram_core. The split at sense enable is taken where sae reaches 0.25 V, below the sense
tail's threshold at every corner.

| row of the specification | limit | figure | worst corner | source | bench, folder under build/signoff/sram | status |
|---|---|---|---|---|---|---|
| read access, clock edge to valid data, every corner | at most 5.0 ns | 2.40 ns | ss_cold | extracted core | read, spec/read/ss_cold | met |
| write, wordline at 50% to storage nodes crossing, every corner | at most 2.0 ns | 0.82 ns | ss_cold | extracted core | write, spec/write/ss_cold | met |
| read noise margin, mean minus 3 sigma, worst corner | at least 80 mV | 166.8 mV | fs_hot | schematic (bitcell alone, 30 samples) | rnm, spec/rnm/fs_hot_sample_* | met |
| split at sense enable minus offset at 3 sigma, stored 1 | at least 50 mV | 174.6 mV | ss_cold | extracted core (30 samples) | sense, spec/sense/ss_cold_sample_* | met |
| the same, stored 0 | at least 50 mV | 140.3 mV | ss_cold | extracted core (30 samples) | sense, spec/sense/ss_cold_sample_* | met |
| read energy per access, typical, 100 MHz | at most 4 pJ | 2.67 pJ | tt | extracted core | energy, spec/energy/tt | met |
| standby leakage, fast corner, 1.32 V, 70 C | at most 2 uA | 1.57 uA | ff_hot | extracted core | standby, spec/standby/ff_hot | met |
| model access time within 10% of transistors, tt and slow corner | at most 10% | 1.0% (model 1.553 ns, transistors 1.569 ns); 0.96% at ss_cold | tt | model against the macro with the extracted core | model, spec/model/tt and ss_cold | met |
| stretch: read access at typical, extracted | at most 2.0 ns | 1.57 ns | tt | extracted core | read, spec/read/tt | met |

The project adds rows for the function of the whole macro and for the order of events.

| row | limit | figure | where | source | bench, folder | status |
|---|---|---|---|---|---|---|
| checkerboard and inverse, typical | 512 bits | 512 bits | tt | extracted core | checkerboard, spec/checkerboard/tt | met |
| checkerboard and inverse, 2 mismatch draws at every corner | 512 bits | 512 bits in all 10 draws | every corner | extracted core | checkerboard, spec/checkerboard/*_sample_* | met |
| output bits moving during a write, the same 10 draws | 0 bits | 0 bits | every corner | extracted core | checkerboard | met |
| address 30 read back after a write to address 31 | 16 bits | 16 bits | every corner | extracted core | write | met |
| the five order-of-events intervals | at least 0 ns | see Timing | ff_hot | extracted core | read, write | met |
| core write, drawn core alone | at most 2.0 ns | 0.115 ns | ss_cold | extracted (sram_core alone) | core_write, build/signoff/sram_core/spec/core_write/ss_cold | met |
| sequencer self-checking bench (March C- around the model), failed checks | 0 | 0 | | model and sram_ctrl RTL in Icarus | logic, spec/logic/tt | met |
| sequencer reset test, unknown outputs | 0 | 0 | | sram_ctrl RTL in Icarus | logic, spec/logic/tt | met |
| sequencer routing violations, stock OpenROAD flow | 0 | 0 | | routed sram_ctrl | flow, spec/flow/tt | met |
| sequencer slack, slow and fast Liberty corners, 5% derate | at least 0 ns | 0.142 ns slow, 0.071 ns fast | | routed sram_ctrl, OpenSTA | flow, spec/flow/tt | met |

The model reads as its equations: read access is the sum of clk to wl_en, wl_en to wordline, wordline to sae and sae
to dout, and the split is the cell read current times the time the wordline is on before sae reaches 0.25 V, over
the data-line capacitance. Its parameters come from block runs at the same corner, with sram_core extracted. At tt it
gives 0.493, 0.249, 0.234 and 0.298 ns for the four stages and a split of 301 mV, against 302 mV in the read-path
block run (`signoff sim signoff/sram.toml model --corner tt` on commit 88034b8).

### Corner table

Every figure comes from the extracted core except the read noise margin, which is the bitcell schematic alone. Read
energy is specified and run at tt only, and standby current at ff_hot only. `doc/corner_table.py` prints this table
from a run folder.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| read access, clk to dout (ns) | 1.57 | 2.40 | 1.18 | 1.93 | 2.02 |
| split at sae, address 30, stored 1 / 0 (mV) | 325 / 295 | 258 / 230 | 376 / 347 | 258 / 231 | 333 / 307 |
| write, wordline to cell flip (ns) | 0.58 | 0.82 | 0.47 | 0.70 | 0.73 |
| read noise margin, mean minus 3 sigma (mV) | 227.5 | 215.6 | 218.4 | 222.8 | 166.8 |
| split minus offset, 3 sigma, stored 1 / 0 (mV) | 239.9 / 202.2 | 174.6 / 140.3 | 290.9 / 253.6 | 177.7 / 146.1 | 249.3 / 216.0 |
| read energy per access (pJ) | 2.67 | not run | not run | not run | not run |
| write energy per access (pJ) | 2.99 | not run | not run | not run | not run |
| standby current (uA) | not run | not run | 1.57 | not run | not run |
| checkerboard bits correct, least of 2 draws | 512 | 512 | 512 | 512 | 512 |
| checkerboard slowest access, 2 draws (ns) | 1.59 | 2.40 | 1.19 | 1.95 | 2.04 |

The read access row is judged on the read bench without mismatch. The checkerboard's mismatch draws read within
0.02 ns of it (2.40 ns at ss_cold), far inside the 5.0 ns limit.

Read energy at tt splits into 1.47 pJ in the periphery, 1.21 pJ in the routed control logic and less than 0.001 pJ
from the array supply. A write in which every cell written flips takes 2.99 pJ at tt: 1.47 pJ in the periphery,
1.42 pJ in the control logic and 0.10 pJ from the array supply. Standby current at ff_hot splits into 0.72 uA in the
periphery, 0.62 uA in the control logic and 0.23 uA in the array, and the smallest storage-node difference over the array stays at 1320 mV.

![Read access by stage at every corner](access_corners.png)

The access plot stacks the four stages of the address-30 read (clk to wl_en, wl_en to wordline, wordline to sae,
sae to dout) and marks the slowest read of the bench, which is the figure of the row.

![Split at sense enable and sense-amplifier offset](sense_margin.png)

The sense bench runs the address-30 read path (predecoder with its dummy NAND3, row 15, col_select, sram_core with
column 1, the precharge driver, the delay chain and the other seven sense amplifiers as load) with 30 mismatch
samples a corner. In each sample it prints the split at sae for a stored 1 and a stored 0 and the offset of
sram_core's own sense amplifier, found by a search in the same run. The offset has a mean of 1.6 to 2.1 mV and a
sigma of 10.8 to 12.7 mV over the corners.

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

The README gives the CPU time of each bench, configuration and fault, read from the run folders of the `.ci/run` of
commit 58c11a6. That run took 933.8 CPU minutes (user and system time of the whole run) in 124.4 minutes on 8 cores,
with the checkerboard on Gear at trtol 30 with step windows, 56.3 to 61.7 minutes a run on the routed control
logic. The budget is 600 CPU minutes and 100 minutes, and CI stops at 120 minutes, so the sign-off ran past both on
this machine. A machine with two cores cannot run it within 120 minutes.

## Open items

In the whole run whose figures this sheet gives, the drawn core and the macro ended SIGNOFF PASS. The open list
holds:

- **Sense bench cost.** A sense run took 46 to 48 s on a lightly loaded machine with Gear, against an aim of 25 s.
  Five attempts are recorded in the design notes (sections Sense bench cost and Sign-off cost). The fourth, the
  trapezoidal rule, is taken and cuts a run's CPU by 21 to 29% under the same load, which still leaves the aim out
  of reach. In the run above the 151 sense runs took 0.9 to 1.6 minutes each with every core busy.
- **CPU budget.** The run above took 933.8 CPU minutes and 124.4 minutes against 600 and 100. The checkerboard
  takes 70% of it. Six attempts on its cost are recorded in the design notes (Sign-off cost); the settings
  now used ran the eleven sign-off runs and twelve further runs on the routed control logic to the end with every
  bit right.
- **Delay-chain fault and the model.** The fault is judged on the split-ready interval of the sense bench at
  ff_hot without mismatch (row order_split_ready_sense_ff_hot), now taken where sae reaches 0.25 V: -0.040 ns on a
  patched copy against 0.095 ns without the fault, outside CI. The architecture has it caught by a row of the model
  bench; its move of the model's figures was shown once outside CI, because the model bench gives no figure on the
  faulted copy.
- **The read path as built.** Every transistor bench simulates the controller as the flow delivers it, and the
  checkerboard's step windows come from the read bench's sae times. The wordline still ends through the done
  register, after sae. The sae driver sized by the generator is built but not taken, because it made each
  checkerboard run about 10% longer and would have put the whole run past CI's 120 minutes; the delay chain keeps its
  hand-sized last stages. The sense bench's offset is searched on 1 kOhm sources, not on the data lines' own load.
  The drawn column mux couples the other column unequally into the data lines (stored-1 and stored-0 splits about
  30 mV apart at tt), and the current rule stops at each driver's edge. The replica-bitline option is not built.
- **Netlist of the sign-off tool.** The netlist that signoff writes defines bitcell twice, so ngspice would refuse
  m= on it. The project uses no m= on its own subcircuits, so no figure depends on it.
- **Not characterised.** Input setup and hold times, the earliest change of dout after a clock edge, and the area of
  the whole macro are not measured. The macro ships no Liberty view.
