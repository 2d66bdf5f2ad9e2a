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

The macro exists as transistors only. No block is drawn yet, so every figure below comes from the schematic with
estimated wire loads.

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

RESULTS_TABLE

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

The project needs ngspice 45 with the kit's OSDI models, Yosys with read_slang, Python 3 with pytest, the IHP
SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds every generated view from source (tables, drivers, controller netlist, top netlist, bench stimulus) under `build/rebuilt`, then runs the read bench at typical and prints its figures |
| `make test` | builds the views, runs the unit tests and `signoff run signoff/sram.toml` whole |

`.ci/run` calls `make test` and prints `signoff/pending`.

CPU_TABLE

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written block a file; `sram32x8.sp` is typed out by `top.py` and `sram_ctrl.sp` by `synth/to_spice.py` |
| `generator/` | the driver generator and the three driver subcircuits it writes |
| `tables/` | gm/ID and gate delay tables with their generators |
| `rtl/`, `synth/` | sram_ctrl in SystemVerilog, its Yosys script and the SPICE writer |
| `benches/` | ngspice decks, their stimulus (typed out by `sequences.py`) and the scripts that compute figures from waveforms |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | design review and design notes |
