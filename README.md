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

Every figure comes from the schematic (no layout is drawn) and from one run of `.ci/run` (`signoff run
signoff/sram.toml` whole, in a clean clone) on 2026-12-25, at the commit that let the sense bench's offset search go
on through slow decisions. It ended SIGNOFF OPEN, with every failing item on `signoff/pending`. Corners: tt (1.2 V, 25 C), ss_cold (1.08 V, 0 C, wcs wires), ff_hot (1.32 V, 70 C, bcs wires),
sf_cold (1.08 V, 0 C), fs_hot (1.08 V, 70 C).

| figure | limit | result | where | status |
|---|---|---|---|---|
| checkerboard and inverse, typical | 512 bits | 512 bits | tt | met |
| checkerboard and inverse, every corner, 2 mismatch draws | 512 bits | 512 bits in 7 draws; 3 draws unmeasured (ngspice stops) | all corners | open |
| read access, clock edge to valid data | at most 5.0 ns | 2.06 ns (tt 1.31, sf_cold 1.64, fs_hot 1.68, ff_hot 0.94) | ss_cold | met |
| write, wordline 50% to storage nodes crossing | at most 2.0 ns | 0.65 ns (tt 0.45) | ss_cold | met |
| read noise margin, mean minus 3 sigma, 30 draws | at least 80 mV | 166.8 mV | fs_hot | met |
| split at sense enable minus offset, 3 sigma, stored 1 | at least 50 mV | 216.1 mV (30 draws a corner) | ss_cold | met |
| the same, stored 0 | at least 50 mV | 217.5 mV (30 draws a corner) | ss_cold | met |
| read energy per access, 100 MHz | at most 4 pJ | 2.39 pJ | tt | met |
| standby leakage | at most 2 uA | 1.29 uA | ff_hot | met |
| model access time against transistors | within 10% | not built | | open |
| stretch: read access, extracted core | at most 2.0 ns | 1.31 ns on the schematic | tt | printed, gates nothing |

The read bench also prints the stages of the address-30 read. At tt they are clk to wl_en 0.51 ns, wl_en to
wordline 0.25 ns, wordline to sae 0.25 ns and sae to dout 0.30 ns, and the split at sae is 385 mV. The five order-of-events intervals stay
positive at every corner. Their smallest values are 0.20 ns (precharge off, ff_hot), 0.19 ns (address settled,
ff_hot), 0.09 ns (split ready, sf_cold), 0.20 ns (write data settled, ff_hot) and 0.64 ns (precharge on, ff_hot).

![Read of address 30 at tt](doc/read_tt.png)

The plot shows the read of address 30 holding 0xA5 at tt, drawn by `doc/plot_read.py` from an earlier run of
`signoff sim signoff/sram.toml read --corner tt`, with the present delay chain but before the whole-macro decks
moved to Gear integration.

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

The project needs ngspice 45 with the kit's OSDI models, Yosys with read_slang, Python 3 with pytest, NumPy and
gdstk, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds every generated view from source (tables, drivers, controller netlist, top netlist, bench stimulus) under `build/rebuilt`, then runs the read bench at typical and prints its figures |
| `make layout` | draws sram_core into `build/gds/sram_core.gds` (about 2 minutes, most of it the generator's sizing) |
| `make rules` | measures LU.b and the wide-metal spacing rules on the core with `layout/rules.py` |
| `make test` | builds the views, draws the core, runs the unit tests and the own rule check, then `signoff run` on `signoff/sram_core.toml` (the drawn core alone) and `signoff/sram.toml` (the macro) |
| `make crossings` | outside CI: the read, write, rnm and sense benches at the five crossings the corners leave out |
| `make layout-png` | redraws `doc/sram_core_layout.png` with KLayout's Python module (`PYTHON_EXE`) |

`.ci/run` calls `make test` and prints `signoff/pending`.

The CPU time of each bench, one ngspice thread a run, was taken from the run folders of the previous `.ci/run`
(8 cores, all busy):

| bench | runs in `signoff run` | time a run |
|---|---|---|
| checkerboard | 11 | 29 to 34 min (129 cycles); a stopped draw ends early |
| read | 5 | 3.2 min |
| write | 5 | 2.4 min |
| energy | 1 | 2.3 min |
| standby | 1 | 1.0 min |
| rnm | 150 | 1 s |
| sense | 150 | 56 s (84 s at most) |

The whole `.ci/run` took 59 to 65 minutes, most of it in the checkerboard. The design notes explain the checkerboard's
time and what was tried to cut it.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written block a file; `sram32x8.sp`, `sram32x8_flat.sp` and `column_wires.sp` are typed out by `top.py` and `sram_ctrl.sp` by `synth/to_spice.py` |
| `generator/` | the driver generator, the three driver subcircuits it writes, and `draw.py`, which draws them |
| `layout/` | gdstk scripts of the drawn core, one a block, `sram_core.py` placing and wiring them, and `rules.py` |
| `tables/` | gm/ID and gate delay tables with their generators |
| `rtl/`, `synth/` | sram_ctrl in SystemVerilog, its Yosys script and the SPICE writer |
| `benches/` | ngspice decks, their stimulus (typed out by `sequences.py`) and the scripts that compute figures from waveforms |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | design review and design notes |
