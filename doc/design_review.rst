Design review of sram32x8
=========================

The plan was reviewed before design work by reviewers who had no part in it, working from the
specification, the architecture and the locked limits. They ran no simulation. Each finding below
was worked into the design, and the last column names the bench, row or later step that covers it.
A second reading of the plan gave the cases S1 and S2, which are kept in the same form. The rows
from E1 on come from a reading of the read path as built and of its plan; where the fix is not
built yet, the last column says so. E3, E5 and G2 to G4 belong to the core's layout and are not
listed until that work is done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Back-to-back writes where addr0 changes: the column selected in the previous cycle stays
       open while the write driver pulls, its bitline falls with precharge off, and its
       half-selected cell flips when the wordline rises.
     - Serious
     - col_select gates both mux polarities with wl_en through its own drivers, so the mux is
       closed during precharge. we_en rises after the column select and after din has settled.
     - Write bench (write 30, write 31 on the same row, read 30 back; row half_select_readback)
       and the checkerboard, written in ascending order. The ss_cold and sf_cold runs come with
       the corner rows of those benches.
   * - R2
     - The sense margin was taken on a bench that held only the column periphery, so the skew
       between wordline and sense_start came from the bench's own sources.
     - Serious
     - sense_start goes through the dummy NAND3 in the predecoder, so the delay chain starts with
       the wordline path. The sense bench runs the read path from a kit buffer on wl_en through
       the predecoder, row 15, col_select and sram_core.
     - Sense bench (rows sense_margin and sense_margin_zero). Its split agrees with the read
       bench's within 1.9 mV at tt and ss_cold, on the schematic and on the extracted core
       (design notes, Sense bench against the read bench).
   * - R3
     - The generator took the peak current at the slow corner, about half of what the driver
       carries at ff_hot, and so gave too few contacts and vias.
     - Serious
     - Width from the ss_cold edge. Fingers, contacts, Via1 and Metal1 width from the largest
       drain current of the sized driver in a transient at ff_hot with the bcs wire corner.
     - tests/test_drivers.py: a fixed device on a fixed capacitor with a known answer, and each
       generated driver's stated peak against a fresh ff_hot transient.
   * - R4
     - The CPU budget left out the planted faults and assumed an unmeasured 10 minutes for the
       checkerboard.
     - Serious
     - Faults aim at short benches. The CPU time of every bench is measured and recorded.
     - README, table of bench CPU times. The measured checkerboard time is well above the
       estimate (design notes, section Simulation time).
   * - R5
     - sg13g2_dfrbp_1 alone takes 0.19 ns at typical, more than the share of control and
       registers in the first access budget.
     - Moderate
     - Budget split again from the kit's Liberty (clk to wl_en 0.45 ns typical, 0.70 ns ss_cold).
     - Read bench, stage intervals clk_to_wl_en, wl_en_to_wordline, wordline_to_sae, sae_to_dout.
   * - R6
     - Unwritten cells and the output latches started at their trip point in every whole-macro
       deck, which gives false standby current and a first read from mid-rail.
     - Moderate
     - Every whole-macro deck sets both storage nodes of every cell by .ic and resets the output
       latches with rst_n.
     - Standby bench, figure storage_min_mv (smallest storage-node difference over the array).
   * - R7
     - With sae low during a write the isolation devices pass the low data line into the sense
       latch and on to dout.
     - Moderate
     - dout_latch takes the sense outputs only while sae is high.
     - Checkerboard, figure dout_moves, row dout_hold at every corner.
   * - R8
     - Read in ascending order the checkerboard words repeat in pairs, so 240 of 512 bits count
       as correct even if the read never updates dout.
     - Moderate
     - Read orders in which every read moves every output bit (see S1).
     - Checkerboard; benches/sequences.py refuses a sequence in which a read leaves a bit unmoved.
   * - R9
     - No bench checked the order of events, so a sequencer whose pre_n falls without waiting for
       the wordline would pass every function check.
     - Moderate
     - The read and write benches print the five order-of-events intervals.
     - Rows order_precharge_off, order_address_settled, order_split_ready,
       order_write_data_settled and order_precharge_on. The model's check and the planted logic
       fault come with the sequencer (signoff/pending).
   * - R10
     - Mismatch never reached a write.
     - Moderate
     - The function row runs two fixed-seed mismatch draws of the whole macro at every corner.
     - Row function.
   * - R11
     - The split of the standby budget had no basis, because the kit's fast Liberty is at -40 C.
     - Minor
     - Array, periphery and control logic have their own supply pins (vdda, vdd, vddc), each fed
       by its own source in the benches.
     - Standby bench, figures array_ua, periphery_ua and ctrl_ua.
   * - R12
     - The read bench timed the drawn column in one polarity only.
     - Minor
     - Address 30 is read holding 0xA5 and holding 0x5A.
     - Read bench, figures access_a30_one_ns and access_a30_zero_ns.
   * - S1
     - In the read bench the second read of address 30 found dout already equal to its data, so
       its 0 read was never timed. The checkerboard read address 0 first in both patterns, where
       dout already held the expected word.
     - Moderate
     - The read bench reads 31 before 30 in its second half. The first checkerboard is read in the
       order 1, 0, 2, 3, 5, 4, 6, 7 and so on, the inverse in the order 0, 1, 3, 2 and so on.
     - Read and checkerboard benches, and the sequence check in benches/sequences.py.
   * - S2
     - The sense margin took one stored value per sample, so a systematic offset that favours it
       could pass while the opposite value misses.
     - Moderate
     - The sense bench reads the cell holding 1 and holding 0 in every sample and subtracts the
       offset with its sign.
     - Rows sense_margin (stored 1) and sense_margin_zero (stored 0), each at 3 sigma.

Step 2: the drawn core
----------------------

The step-2 plan (the core drawn by gdstk scripts, extracted and simulated inside the schematic macro, with a
configuration of its own) was read against the specification, the architecture and the sign-off tool's
description before any drawing. That reading ran no simulation. D6 was found by measurement on the step-1 macro.
The last column names the runs made since, all from the commit that drew the core or the one before it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - signoff renames an extracted cell's inner nets (x1/n becomes x1_n) only on paths that start
       at an instance of that cell in the deck. The macro decks reached the core through the top
       subcircuit, so probes and .ic lines into the core would have found nothing.
     - Serious
     - circuits/top.py types out sram32x8_flat.sp beside the top subcircuit, and the fixture of the
       whole-macro decks includes it, so the core is xcore at deck level. Every probe and .ic line
       reads xcore.<path>, and the core's storage nodes are labelled in the layout's top cell.
     - Read and sense benches at tt and ss_cold on the extracted core and the crossings (`signoff sim`,
       design notes, section Drawn core). Every macro bench at every corner in the whole run of
       .ci/run.
   * - D2
     - Nets that leave the core would have lost their undrawn wire (row 15's wordline about 36 um,
       pre_n about 15 fF).
     - Serious
     - The wire loads left the drawn subcircuits. Undrawn columns take theirs from column_wires at
       the drawn pitch (3.39 by 1.19 um), and pre_n, the column selects, sae and bl1/blb1 keep their
       undrawn run at the top, in the sense bench and in core_write. The sense bench lost its own
       precharge driver, which the core now holds.
     - The list of edge nets in the design notes; read and sense benches on the extracted core.
   * - D3
     - Magic's capacitors stay at nominal where cparasitic follows the wire corner.
     - Moderate
     - One run outside CI at ss_cold with every capacitor of the extracted core scaled by 1.1.
     - Design notes, section Drawn core: the splits of the read and sense benches fell by 17 mV
       (stored 1) and 19 mV (stored 0), more than the 5 mV the review expected, because the extracted
       wire is more than half of the data-line load. Read access moved by 1 ps.
   * - D4
     - A core bench driving the wordline port directly would fight the drawn wl_driver and see a
       fraction of its load.
     - Moderate
     - benches/core_write.sp drives the decoder inputs, the precharge driver's input, the column
       selects, we_en and d through kit buffers, and loads wl15 and pre_n with the other columns'
       cells and gates as repeated kit devices and with their wire.
     - Row core_write at every corner (signoff/sram_core.toml).
   * - D5
     - The cost aims did not add up, and a two-core machine cannot run the sign-off within CI's
       limit.
     - Moderate
     - A measured CPU table per bench, configuration and fault; the two-core case stated as unmet.
     - README, section Building and testing.
   * - D6
     - The truncation-error check of the whole-macro decks never looked at a bitcell node (chgtol
       10 fC against about 1 fC on the node), so a deselected cell flipped within one accepted step.
     - Serious
     - chgtol=1e-15 on every whole-macro deck, with the reason beside the .option line.
     - Rows function and dout_hold in all 10 draws; the timing benches against reference runs at
       reltol 1e-4 and chgtol 1e-16 (design notes, sections False flip in a mismatch draw and
       Accuracy of the timing benches).
   * - E1
     - Every read: sae reaches the wordline through the done register, wl_en, the predecoder and
       the driver, so wl15 falls 0.55 ns after sae at tt, the selected data line reaches 0 V and
       every bitline of the row swings rail to rail.
     - Serious
     - The sense timing ends the wordline and closes the mux directly, the done register only
       holds state; write energy measured beside read energy.
     - The delay chain's stop_n ends the wordline and the column select in the predecoder and
       col_select; row wordline_end_at_sense holds sae to the wordline's fall at most 0.3 ns at
       every corner (0.103 to 0.259 ns in the read runs of commit a9c1400), and the selected data
       line now stops near 0.5 V. The energy bench prints read and write energy with their three
       supplies. The read energy hardly moved, since the half-selected columns still swing rail to
       rail, so the goal of 1.5 pJ is open (open list, read_energy_goal; design notes, The
       wordline ended at sense).
   * - E2
     - The transistor benches simulate the Yosys netlist, while the flow delivers clock trees on
       clk_word and the strobe NAND2 and 30 added buffers, clk to wl_en 0.37 ns later at typical.
     - Serious
     - One clock root, data checks in the SDC, the routed netlist typed out to SPICE and simulated.
     - Every transistor bench simulates circuits/sram_ctrl_routed.sp, rebuilt by `make routed`
       and compared in CI; the read bench's new accesses and the checkerboard's address-settled
       interval, with the stop-rate runs of E6 on it (design notes, The controller as the flow
       delivers it, The routed controller in the macro).
   * - E4
     - The split is read at sae's 50% point, after the tail conducts, and the offset is searched
       on stiff 1 kOhm sources with the mux closed.
     - Serious
     - The split taken where sae reaches 0.25 V, below the tail's threshold at every corner, in
       the read, sense and model benches; the offset found on the floating lines with the same
       sae edge, as the split at that level where the decision flips.
     - The split at 0.25 V: rows sense_margin and sense_margin_zero, order_split_ready and the
       sense bench's agreement with the read bench at ss_cold (design notes, Split level and offset
       search). The offset on the floating lines is open: the search built for it failed two of the
       151 sign-off draws, and the bench keeps the 1 kOhm search (open list, offset_under_read_load).
   * - E6
     - A held-out sequence at fs_hot stopped under the checkerboard settings that carried the
       eleven sign-off runs, so those runs do not show the settings sound.
     - Serious
     - Settings chosen by a stop rate measured outside CI on draws the sign-off does not use.
     - Ten checkerboard draws with seed 11 over the five corners on the Yosys controller, twelve
       runs with seeds 12 and 13 on the routed controller and the generated windows, and eight
       runs with seed 14 at four corners with the wordline ended at sense, none stopped; the
       eleven sign-off runs of the `.ci/run` of commit df48433 also read every bit (design notes,
       Sign-off cost, Stop rate of the checkerboard settings).
   * - G1
     - A clock tree on the registers alone, with the delay gates straight from clk, makes en_q,
       we_q and a change after clk_word, so a write after a read pulses sae.
     - Serious
     - The delay gates take a leaf of the registers' tree, and data checks in the SDC hold en_q,
       we_q and a before clk_word at both Liberty corners.
     - The same change as E2, where the check found word_delay 0.07 ns short at the slow
       corner and it became a sg13g2_dlygate4sd3_1; flow.slack_slow_ns and flow.slack_fast_ns
       hold the checks.
   * - G5
     - Step 4 moves sae, while the delay-chain fault's patch and the checkerboard's step windows
       are tuned to today's sae.
     - Serious
     - The fault re-aimed with tens of picoseconds to spare; the windows generated from the read
       bench's sae times at each corner.
     - sae moved with the routed controller. The windows come from the read bench's sae times
       at the five corners, 0.8 to 2.6 ns after each edge, with twelve stop-rate runs on them
       (design notes, The routed controller in the macro, Stop rate of the checkerboard
       settings). The wordline's stop moved the chain's stage 3, and the fault's patch now feeds
       the sae driver from the chain's first stage: its row reads -0.0285 ns against 0.0921 ns
       clean on the sense bench at ff_hot, on the tree of commit a9c1400 (design notes, The
       wordline ended at sense). The generated sae driver and its patch are on a branch that
       predates the stop (open list, sae_driver_generated).
   * - W1
     - we_en rose 0.5 ns after the wordline at sf_cold; a weak mismatched cell discharged its own
       bitline and stayed unwritten.
     - Serious
     - A kept sg13g2_buf_8 and a shorter write delay.
     - Rows write_drawn_slices and write_time_drawn_slices.
