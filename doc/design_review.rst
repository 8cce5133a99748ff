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
       every unaddressed word line: 512 bits at tt, ss, ff, sf and fs, worst unaddressed word line 6.0 mV at ff (schematic)
   * - R2
     - Write time misses 2 ns at ss, 1.5 V, -40 C behind a NOR3 word-line gate
       and a weak pull-up.
     - serious
     - Static NOR2 row selects settled before the edge, a NAND2 with WREN and
       one driver, own clock branches, one NMOS pull-down per write bitline,
       pull-up sized from the ss write and sf write-ability.
     - write bench at ss: 0.82 ns against 2 ns (schematic)
   * - R3
     - Off periphery PMOS, not the cells, dominate standby at ff, 1.95 V,
       125 C and can exceed 25 uA.
     - serious
     - Budget by device width and state from a measured off current per um.
       Long or stacked PMOS off the access path, and a word-line driver supply
       header on only during an access.
     - offcurrent bench at ff, standby bench with both backgrounds:
       pfet_01v8 at 0.18 um leaks 12.0 nA/um and nfet_01v8 0.21 nA/um; standby 12.8 uA against 25 uA (schematic)
   * - R4
     - Restore starts while WWL is still high, so a fresh write can flip back
       through the write port.
     - moderate
     - The replica ordering of R1, and a cell pull-down at least 1.4 times the
       pass gate.
     - pattern at ff and fs, read-back after restore in the write
       bench: 512 bits at ff and fs, read-back 16 bits at every corner (schematic)
   * - R5
     - The sense trip sits near 0.5 VDD at ss, so the bitline must swing
       0.75 V, and the RFOOT stage was missing from the access budget.
     - minor
     - Budget with the RFOOT stage and the 0.75 V swing (3.1 ns against 5 ns).
       RFOOT runs in metal 1 or above.
     - access bench at ss: 2.17 ns against 5 ns (schematic)
   * - R6
     - The CI budget runs out with the pattern at six conditions and a 10 ps
       step.
     - minor
     - Only the needed nodes saved, a maximum step of 100 ps, a ``minutes``
       setting on the pattern bench, faults aimed at one-corner rows, and
       signoff run with ``-j 6``.
     - CPU time of the typical pattern run: the pattern bench at tt, 1.8 V and 1.35 V, took 1220 s of CPU for both runs, about 10 minutes of one thread each, against 15 minutes (schematic)
   * - R7
     - Unwritten cells start metastable from the operating point and draw
       crowbar current, or make a write time optimistic.
     - minor
     - Every cell that a figure depends on is written at the bench's corner or
       set by .ic on both nodes, and the measured cell is checked before the
       measured edge.
     - power, standby and write benches (write prints ``cells_ready``):
       power, standby and write found their cells written before the measured edge at every corner run (schematic)
   * - R8
     - Q shows the precharged value early in a read, so a first-crossing
       access measure reads short.
     - minor
     - The access bench reads the complement word first, takes the last Q
       crossing in the phase and checks the final level.
     - access bench (prints ``q_settled``): Q settled at ss and tt, 2.17 ns and 1.16 ns (schematic)
   * - R9
     - A standby window that starts at the last edge includes the restore
       charge.
     - minor
     - The window starts at least 50 ns after the last edge and its two halves
       must agree within 5%.
     - standby bench (prints ``halves_pct``): halves within 0.52% at ff (schematic)
   * - R10
     - The hold budget used the wrong statistic for the worst of 40 samples.
     - minor
     - The sigma of the hold margin is bounded at 80 mV (worst of 40 lies
       about 2.4 sigma below the mean).
     - hold bench, 40 samples at ff and ss: worst 523 mV at ff and 572 mV at ss, sigma 13 mV at both (schematic)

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
     - qhold bench at every corner: Q held and the idle cycle's word kept, 16 bits each at tt, ss, ff, sf and fs (schematic)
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
     - Write-ability at sf is a ratio of small devices, yet only hold has
       mismatch samples.
     - moderate
     - A fixed-seed mismatch run of a cell with its write driver at sf,
       1.5 V, -40 C, gated at a sigma level suited to 256 cells.
     - wmargin bench: worst of 40 is 498 mV, sigma over mean 0.082 against 0.222 at sf (schematic)
   * - S4
     - Standby with CLK stopped high and CE low is promised but not measured,
       and the word-line header and bitline restore would follow CLK alone.
     - moderate
     - The header is on, and precharge and restore are off, only when the
       latched CE is high. Standby is measured with CLK stopped low and high.
     - standby bench, four windows: 12.81 uA stopped high against 12.00 uA stopped low, every RBL, WBL and WBLB at VDD in all four windows (schematic)
