.. =============================================================================
.. design_review.rst  review findings of the jabram plan and their cover
.. =============================================================================

==========================
jabram design review table
==========================

1. Plan review
==============

The plan was reviewed before any design work by readers who had only the
specification and the plan, and who worked concrete cases through it. Each
finding below was shown with a failing case. The plan was fixed before the
first circuit, and no limit of the specification was eased. The table gives
each finding with its fix and the run that covers it. A result marked pending
has no run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - R1
     - Input latches opened by CLK pass the next address and data while the
       word lines of the last access are still high, so row 3 is briefly
       written with word 4's data.
     - serious
     - Both clock edges are ordered. A replica row tells control when the word
       lines are below threshold, and only then do the output latch close, the
       bitlines restore and the input latches open.
     - pattern bench with 150 ps bridges and no added delay, with the peak of
       every unaddressed word line: 512 bits at tt, ss, ff, sf and fs, worst unaddressed word line 13.8 mV at ff, read at the far column (extracted column)
   * - R2
     - Write time misses 2 ns at ss, 1.5 V, -40 C behind a NOR3 word-line gate
       and a weak pull-up.
     - serious
     - Static NOR2 row selects settled before the edge, a NAND2 with WREN and
       one driver, own clock branches, one NMOS pull-down per write bitline,
       pull-up sized from the ss write and the write-ability at fs (slow n,
       fast p).
     - write bench at ss: 1.28 ns against 2 ns (extracted column)
   * - R3
     - Off periphery PMOS, not the cells, dominate standby at ff, 1.95 V,
       125 C and can exceed 25 uA.
     - serious
     - Budget by device width and state from a measured off current per um.
       Long or stacked PMOS off the access path, and a word-line driver supply
       header on only during an access.
     - offcurrent bench at ff, standby bench with both backgrounds:
       pfet_01v8 at 0.18 um leaks 12.0 nA/um and nfet_01v8 0.21 nA/um; standby 9.05 uA against 25 uA (extracted column)
   * - R4
     - Restore starts while WWL is still high, so a fresh write can flip back
       through the write port.
     - moderate
     - The replica ordering of R1, and a cell pull-down at least 1.4 times the
       pass gate.
     - pattern at ff and fs, read-back after restore in the write
       bench: 512 bits at ff and fs, read-back 16 bits at every corner (extracted column)
   * - R5
     - The sense trip sits near 0.5 VDD at ss, so the bitline must swing
       0.75 V, and the RFOOT stage was missing from the access budget.
     - minor
     - Budget with the RFOOT stage and the 0.75 V swing (3.1 ns against 5 ns).
       RFOOT runs in metal 1 or above.
     - access bench at ss: 2.10 ns against 5 ns (extracted column)
   * - R6
     - The CI budget runs out with the pattern at six conditions and a 10 ps
       step.
     - minor
     - Only the needed nodes saved, a maximum step of 100 ps (200 ps since the
       column is extracted), a ``minutes``
       setting on the pattern bench, faults aimed at one-corner rows, and
       signoff run with ``-j 6``.
     - CPU time of the typical pattern run: the pattern bench at tt, 1.8 V and 1.35 V, took 1220 s of CPU for both runs, about 10 minutes of one thread each, against 15 minutes (schematic). With the extracted column the six pattern runs of CI took 74.3 core-minutes, the longest 13.1 minutes, and the whole CI run 151 core-minutes
   * - R7
     - Unwritten cells start metastable from the operating point and draw
       crowbar current, or make a write time optimistic.
     - minor
     - Every cell that a figure depends on is written at the bench's corner or
       set by .ic on both nodes, and the measured cell is checked before the
       measured edge.
     - power, standby and write benches (write prints ``cells_ready``):
       power, standby and write found their cells written before the measured edge at every corner run (extracted column)
   * - R8
     - Q shows the precharged value early in a read, so a first-crossing
       access measure reads short.
     - minor
     - The access bench reads the complement word first, takes the last Q
       crossing in the phase and checks the final level.
     - access bench (prints ``q_settled``): Q settled at ss and tt, 2.10 ns and 1.10 ns (extracted column)
   * - R9
     - A standby window that starts at the last edge includes the restore
       charge.
     - minor
     - The window starts at least 50 ns after the last edge and its two halves
       must agree within 5%.
     - standby bench (prints ``halves_pct``): halves within 0.83% at ff (extracted column)
   * - R10
     - The hold budget used the wrong statistic for the worst of 40 samples.
     - minor
     - The sigma of the hold margin is bounded at 80 mV (worst of 40 lies
       about 2.4 sigma below the mean).
     - hold bench, 40 samples at ff and ss: worst 524 mV at ff and 558 mV at ss, sigma 15 mV and 14 mV (schematic cell)

2. Second reading of the plan
=============================

A second reading of the plan and the specification, with no simulation,
raised the four cases below. Each was then run or checked on the circuit as
built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - S1
     - A Q that is not held after a read, or a CE that is ignored, passes
       every row, because the controller samples within the read and no bench
       clocks a cycle with CE low.
     - moderate
     - A gated check of the project's own: read, an idle cycle with CE low
       and WE high at another address, then a write elsewhere. Q and the idle
       cycle's word must stay unchanged.
     - qhold bench at every corner: Q held and the idle cycle's word kept, 16 bits each at tt, ss, ff, sf and fs (extracted column)
   * - S2
     - The controller samples Q at the falling edge that ends the read phase,
       so a macro at the 5 ns access limit leaves no setup time for a routed
       controller.
     - moderate
     - The controller samples Q at the next rising edge, while Q is held, so
       the 5 ns access has half a period of setup. The flow is to constrain
       Q with the 5 ns access and the measured minimum hold of Q.
     - Icarus bench with a planted falling-edge sample; flow: the planted falling-edge sample fails the Icarus case with a 9 ns Q as it must; the flow is not built yet (pending)
   * - S3
     - Write-ability at the skewed corner is a ratio of small devices, yet only hold has
       mismatch samples.
     - moderate
     - A fixed-seed mismatch run of a cell with its write driver, gated at a
       sigma level suited to 256 cells. It first ran at sf, 1.5 V, -40 C,
       which in this kit is fast n, slow p and so the easiest corner for a
       write (worst of 40 498 mV). It now runs at fs, slow n, fast p (V1, V2).
     - wslice bench at fs, 40 samples: worst 366 mV, sigma over mean 0.070
       against 0.222
   * - S4
     - Standby with CLK stopped high and CE low is promised but not measured,
       and the word-line header and bitline restore would follow CLK alone.
     - moderate
     - The header is on, and precharge and restore are off, only when the
       latched CE is high. Standby is measured with CLK stopped low and high.
     - standby bench, four windows: 9.05 uA stopped high against 8.25 uA stopped low, every RBL, WBL and WBLB at VDD in all four windows (extracted column)

3. Review of the first landed circuit
=====================================

The first landed macro was reviewed by reading its netlists and benches and by
simulating single blocks and the project's own benches. Every row it ran was
met by a wide margin, and the findings below are the cases where a bench was
easier than the macro or a load was missing. Two corners moved: in this kit's
models fs is slow n, fast p and sf is fast n, slow p, so fs now sits at
1.5 V, -40 C and sf at 1.95 V, 125 C. Figures come from the runs named in the
last column, on the extracted column unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - V1
     - Write-ability was gated at sf, 1.5 V, -40 C, its easiest corner. At
       fs the column-level bench gave a mean less 4.5 sigma of 59 mV.
     - serious
     - Cell pull-up lengthened to 0.3 um, pass gate widened to 0.5 um and
       pull-down to 0.75 um, so the pull-down stays 1.5 times the pass gate.
       The column grew from 3.80 um to 4.03 um wide.
     - wslice bench at fs, 40 samples: worst 366 mV, mean 447 mV, sigma
       31 mV, mean less 4.5 sigma 307 mV. Trade: write bench at ss 1.28 ns
       against 2 ns, hold bench worst of 40 at ff 524 mV (schematic cell),
       column area 479 um2 against 432 um2 before.
   * - V2
     - The write margin was searched with a word line from a source and a
       late restore, and write_readback could pass on Q bits never read.
     - serious
     - The wslice bench searches the header supply of the real word-line
       driver, with the real control, write driver and replica timing, and
       counts a write only if the cell keeps its value after the restore. The
       write bench reads 0x0000 first, presets write_ns to fail and withholds
       it unless every crossing follows the clock.
     - wslice at fs as in V1, and at ff 40 of 40 samples kept after restore.
       Write bench: 0x0000 read and 16 bits read back at every corner,
       0.67, 1.28, 0.54, 0.61 and 0.99 ns at tt, ss, ff, sf and fs.
   * - V3
     - The replica was one driver with a lumped load, sensed at the driver,
       so the falling-edge order rested on sizing.
     - serious
     - REPL runs through every column as a row of replica cells (the three
       word-line gates of a cell, no storage) in the same metal as the word
       lines, and is sensed after column 15. Word lines, RFOOT and REPL are
       chains of per-column segments.
     - qhold bench at every corner, gated: highest word line at column 15 at
       most 0.039% of VDD when the output latch closes (ff), 0.149% when
       the restore starts (ff) and 0.213% when the input latches open (ss),
       output latch hold slack at least 0.333 ns (ff).
   * - V4
     - The read foot's resistance was a guess that extraction does not see.
     - serious
     - RFOOT is metal 1, 0.40 um wide, so 1.26 ohm a column pitch, kept in
       the level above the column.
     - access bench: far column's foot at most 61 mV during the read at ss
       and 116 mV at tt.
   * - V5
     - Two discharging neighbour RBLs could pull a held RBL down.
     - moderate
     - Each RBL runs in metal 2 between its own WBL and the column's VSS
       strap, so one extracted column stands for every column.
     - column.tcl, and LVS and DRC of the column configuration.
   * - V6
     - The leak bench had never been shown to fail.
     - moderate
     - The leak bench also simulates a copy of the far column with every foot
       grounded and prints its droop.
     - leak bench at ff: 8.2 mV droop, 9.9 mV on the grounded copy, both
       the word-line coupling dip at the falling edge. 0.2 ns before that
       edge the grounded copy sits 0.43 mV below the real column, so the
       leakage that the switched foot removes is under 1 mV in this kit and
       no row can catch a grounded foot.
   * - V7
     - The supply-current bench never changed the address.
     - moderate
     - It alternates words 5 and 10, which differ in all four address bits,
       holding complementary words.
     - power bench at tt: 0.158 mA against 0.4 mA.
   * - V8
     - REPL, the latch enables, the sense outputs and the data routes had no
       wire load, and the header supply had no decoupling.
     - moderate
     - Estimates of about 0.15 fF/um in the top level for what is not drawn,
       and a 0.27 pF MOS decoupling gate on the header supply.
     - every macro bench.

Mismatch on the read path is run on a column-level slice, the far column at
the end of its row lines with the row driver, control, 15 nearer read stacks
on the same foot and the output latch (readslice bench, 10 samples each):
the read takes at most 2.63 ns at ss, and the bitline margin is at least
790 mV at ff and 895 mV at sf, the corner of the weak keeper.

4. Review of the work orders for the drawn column
=================================================

A reading of the work orders against the plan found the five cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - W1
     - Word lines were one node with no resistance, so levels read at the
       driver would pass by construction.
     - serious
     - Per-column chains with resistance from the drawn geometry, levels read
       at column 15's node.
     - as V3.
   * - W2
     - Whole-macro mismatch and margin searches would take CI to 45 minutes.
     - serious
     - Mismatch and margin runs on column-level slices with stated sample
       counts and at most 8 search trials a direction.
     - the core-minute table in the README.
   * - W3
     - A replica cell with a 6T core can power up either way.
     - moderate
     - The replica cell has no storage, and its ties are in the column
       schematic, so LVS holds them.
     - LVS of the column configuration.
   * - W4
     - The model and the flow need the RBL capacitance and the minimum hold
       of Q, which no run measured.
     - moderate
     - The model bench measures the RBL capacitance by simulation at every
       corner, and the access bench prints the hold of Q, bounded by the
       row q_min_hold.
     - model bench, 31.8 to 35.8 fF; q_min_hold, 0.565 ns at ff, -40 C.
   * - W5
     - A fault patched into the schematic cell alone leaves the extracted
       column unchanged.
     - moderate
     - The planted circuit fault sits in control, which is not drawn, and the
       layout fault is rebuilt by ``make layout``.
     - faults of both configurations.

5. Review of the model, the controller and the flow
===================================================

The model, the re-timed controller with its March C- and sliding-diagonal
modes, the march bench and the flow were read by a reviewer who had no part
in them and had only their requirements. Each finding was shown with a case
run in Icarus or traced in the code. The table gives the findings, each fix,
and the test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - M1
     - A read with CLK high for 0.5 ns left Q at 0000 after a brief X, and
       one whose sense flipped 0.25 ns after the falling edge showed ffff as
       valid, because the model judged completion at the latch close and let
       scheduled Q updates land.
     - serious
     - Completion is judged at the falling edge. Every bit not yet at its read
       value goes to X, and each read is tagged so that no late update lands.
     - model timing testbench, cases cut_early, cut_sense and cut_q.
   * - M2
     - An unknown start in modes 1 to 3 left ce and we known, as if no run
       could have started.
     - moderate
     - The start logic is written as data flow, so an unknown start reaches
       the state and the pins in every mode.
     - reset bench, a phase with start unknown in each mode.
   * - M3
     - The model took CE, WE, A and D only at the rising edge, so a change
       inside the setup and hold window went unseen.
     - moderate
     - A change from 1.0 ns before the rising edge to the falling edge of an
       enabled cycle spoils the addressed words or Q.
     - model timing testbench, four setup and hold cases and two guards.
   * - M4
     - A write with an unknown address set Q to X, although Q holds through
       writes.
     - minor
     - Q goes to X only in a cycle that may read.
     - model timing testbench, unknown address and enable cases.
   * - M5
     - The stored words do not depend on the supply, so a loss of VDD keeps
       them.
     - minor
     - None. Retention is not specified, and the model says so where it uses
       the supply.
     - none.
   * - M6
     - The flow-figure reader took a slack in seconds when both of its
       sources gave seconds, and skipped port lines that it could not read.
     - minor
     - A slack below 1e-6 ns is refused, and every port of the controller must
       appear once with both slacks.
     - flow figure tests, seconds and port cases.


6. Review of the plan beyond the specification
==============================================

The plan for the work beyond the specification, and the landed macro, were
read by a reviewer who had only the specification and the plan. The table
gives each finding with its fix and the row or run that covers it now. Rows
named here are the project's own, and figures are on the extracted column
inside the schematic periphery unless marked.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - B1
     - At ss, 1.2 V, -40 C the periphery sets the timing, so no assist can
       close the low-supply read and write rows.
     - serious
     - Stage budgets of both clock phases at ss, 1.2 V, -40 C, and a
       periphery rebuilt to meet them (the low-voltage document, section 2).
     - lv_read_access 4.87 ns, met; lv_write_time 3.38 ns, open with three attempts (the cell's pull-up).
   * - B2
     - An assist that scales with VDD overstresses the devices at 1.95 V.
     - serious
     - No assist is built in this step. The limit by construction comes with
       the assist.
     - none yet; the assist and its lv_stress row are not built.
   * - B3
     - The low-voltage rows and the drawn macro push CI past its budget.
     - serious
     - The whole-macro decks with long idle phases take a 1 ns step cap, the
       new rows are short benches, and the sweeps run under make targets.
     - clean-clone CI run of 5e25ccf: 39.7 min and 268 core-min on a slower machine, over the 200 core-min budget, listed as ci_cost (M4).
   * - B4
     - A Liberty view judged in CI would cost hours.
     - serious
     - The Liberty view is judged under a make target, outside CI.
     - none yet; the Liberty view is not built.
   * - B5
     - The landed word-line drivers cannot hold a boosted word line.
     - moderate
     - A boost comes with its own rail and isolation.
     - none yet; no boost is built.
   * - B6
     - A floor sweep by steps costs about 400 whole-macro runs.
     - moderate
     - Bisection to 25 mV at 25 MHz under ``make lowvoltage``.
     - ``make lowvoltage``, floor at every corner in the low-voltage document, section 4.
   * - B7
     - The plan called the clock gates of control NOR3 with three PMOS in
       series, where only LOPEN was.
     - minor
     - LOPEN_B is now a NAND of the active-low terms, so the latches open
       through an NMOS stack and one PMOS stage.
     - qhold, wl_at_lopen 0.313% of VDD at worst (ff); pattern at 1.2 V, 512 bits at every corner.
   * - L1
     - CI took 39.6 min and 255 core-min, not the 26.6 min and 175 core-min
       in the README.
     - serious
     - Profile of the pattern bench and the step cap above; the README quotes
       the run it names.
     - pattern profile in the README, section 3; clean-clone CI run of 5e25ccf, 268 core-min; open as ci_cost (M4).
   * - L2
     - The macro stops at 1.2 V cold: the input latches repeat the first
       access.
     - serious
     - The periphery rebuilt (B1), cause in the design failures, section 5.1.
     - lv_read_access 4.87 ns at ss, 1.2 V; pattern at 1.2 V, 100 MHz, 512 bits at tt, ss, ff, sf and fs (make lowvoltage).
   * - L3
     - Unwritten cells sit at mid-rail from the operating point.
     - moderate
     - Every low-voltage bench writes the cells it measures before it
       measures them, or checks them at their rails.
     - access, write and wslice at 1.2 V check every measured cell at its
       rails before its edge.
   * - L4
     - The undriven write bitline floats during a write.
     - moderate
     - Kept as a row at 1.2 V, the lowest level of the undriven line over
       the write's high phase at every column.
     - lv_floating_bitline 49.6% of VDD at ss and 75.9% at fs, 1.2 V, against 50%; open.
   * - L5
     - The write slice copies 18 decoder devices.
     - minor
     - The row decoder has a header-source port (VHEADER), and the write
       slice places the whole decoder with only that port on the searched
       supply.
     - slice tests; the write slice now places the header, row cells and replica driver (M2); write_margin 387 mV worst of 40 at fs, lv_write_margin 186 mV at fs, 1.2 V.
   * - L6
     - The foot's benefit is small in this kit at 16 rows.
     - minor
     - None. The datasheet says so.
     - leak bench, grounded_leak_mv at ff.

7. Review of the 1.2 V rebuild
==============================

A review of the rebuilt periphery at commit 62df2eb ran a clean-clone CI
run, the power bench with each block on its own supply and the read slice with
mismatch at ss, 1.2 V. The table gives each finding with its fix and the row
or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - M1
     - The rebuild raised the supply current at tt, 1.8 V, 50 MHz from
       0.158 mA to 0.269 mA, mostly in the input latches and control.
     - serious
     - Input latches with a cell of their own and a resized chain that
       drives them, with a supply_current_budget row.
     - none yet; not built in this step.
   * - M2
     - The write slice placed the whole decoder, and its 120 runs cost
       47 core-minutes in CI.
     - moderate
     - The decoder is a predecoder, a header, 16 repeated row cells and a
       replica driver, each a file of its own. The slices place the header,
       their rows, one row cell for the idle rows with lumped loads, and the
       replica driver (the design failures, section 6.2).
     - slice tests; write slice at fs, 40 samples: worst 386.7 mV, mean
       449.1 mV, sigma 40.9 mV at 1.5 V and worst 185.6 mV at 1.2 V; a
       search run takes 14 to 17 s instead of 42 to 44 s.
   * - M3
     - The read at 1.2 V misses 5 ns under mismatch at ss.
     - serious
     - A read-slice row at ss, 1.2 V, with the margin taken back in the read
       path.
     - none yet; not built in this step.
   * - M4
     - CI costs more than its budget of 200 core-minutes.
     - serious
     - Profile of the pattern bench, the write slice on row cells without a
       re-parse for every trial, and the 1 ns step cap on the write, qhold
       and read-slice decks (the design failures, sections 6.1 to 6.3).
     - clean-clone CI run of 5e25ccf: 39.7 min and 268 core-min on a
       slower machine, the pattern bench alone 108 core-min; open as
       ci_cost.
