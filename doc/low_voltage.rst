.. =============================================================================
.. low_voltage.rst  the macro below the specified supply
.. =============================================================================

=======================
jabram at a low supply
=======================

1. Design
=========

The specification holds jabram to its timing from 1.5 V to 1.95 V. Below
that range the periphery, not the cell, is the first to fail. At ss and
-40 C the thresholds of nfet_01v8 and pfet_01v8 add up to more than 1.2 V,
so every static gate passes through a band where both of its devices are
below threshold, and every stage of the periphery slows down far more than
the cell's read stack or its write. The periphery was therefore budgeted
stage by stage at ss, 1.2 V, -40 C and 100 MHz, and rebuilt to meet those
budgets, with the cell and the drawn column left unchanged.

The changes are these.

* LOPEN_B is a NAND2 of the inverted CLK and the inverted REPL_SENSE, and
  LOPEN its inverter. The landed NOR3 with three PMOS in series rose to only
  0.6 V within the low phase (the design failures, section 5.1).
* RDEN, WREN, WREN_B, PRE_B and WRST_B each come from a NAND3 with CLK at the
  top of its NMOS stack and wide output stages, and the write hold drives the
  restore directly.
* The output latch opens 2.46 ns after REPL_SENSE at ss, 1.2 V through a long
  REPL device, so that Q keeps the last word for at least 0.5 ns after the
  next rising edge at ff.
* Each latch is an input inverter, a pass gate and a wider pin driver, with an
  NMOS stack that pulls Q down directly while the latch is open.
* The row decoder drives predecoded lines through inverters, and each row gate
  is a NAND3 of its enable and two predecoded lines. The two-PMOS NOR2 row
  select is gone. The replica row is a copy of one row gate for each enable,
  so that REPL falls after every word line at every corner.
* The row decoder has a header-source port, VHEADER, which the macro ties to
  VDD and the write-margin slice sweeps.

Every device keeps a size reason that names the corner and supply that set
it. The standby current at ff, 1.95 V, 125 C moved from 9.05 uA to 8.52 uA
(standby bench, control rebuilt on the landed decoder). The wider L 0.18
drivers that are off in standby added 0.27 uA in the clock-low windows, and
the removal of the NOR3's 6 um CLK PMOS saved about 0.6 uA in the clock-high
windows.

2. Stage budgets at ss, 1.2 V, -40 C
====================================

Each stage was measured in a block run or in the access bench at ss, 1.2 V,
-40 C and 100 MHz, with 5 ns high and low phases. Figures marked (block) come
from a slice of control, the decoder, 16 loaded rows, 16 bitlines and the
replica line. The others come from waveforms of the access or write bench
with the extracted column, taken while control and the decoder were rebuilt
side by side, so some stages were timed with the landed decoder. The totals
(access and write bench) are those of the rebuilt macro. Before is the landed
macro.

2.1 Read, CLK to Q
------------------

The read budget is given below. The bitline and the sense take most of it at
this supply, because the sense inverter only trips when RBL is near 0 V.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Stage
     - Budget (ns)
     - Before (ns)
     - After (ns)
   * - CLK to RDEN
     - 0.5
     - 0.58 (block)
     - 0.36
   * - RDEN to the far RWL
     - 0.5
     - 0.63 to 0.88 (block)
     - 0.43 to 0.48 (block)
   * - far RWL to far RFOOT
     - 0.2
     - 0.21 to 0.25 (block)
     - 0.16 (block)
   * - far RWL to SO (RBL to 50% 1.88, then the sense 1.61)
     - 3.2
     - not reached
     - 3.49, landed decoder
   * - SO to Q into 20 fF
     - 0.6
     - about 1.0 (block)
     - 0.68 to 0.72
   * - CLK to Q, access bench
     - 5.0
     - no read (latches)
     - 4.87

The read at 1.2 V meets its 5 ns with 0.13 ns to spare. At the end of the
5 ns phase the rising Q bits had reached 0.82 V, so the bench's settled flag,
which asks for 90% of VDD, reads 0 there.

2.2 Write, CLK to both nodes settled
------------------------------------

The write misses its budget in the cell. The periphery's share is met.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Stage
     - Budget (ns)
     - Before (ns)
     - After (ns)
   * - CLK to WREN
     - 0.5
     - 1.03
     - 0.43
   * - WREN to the far WWL
     - 0.5
     - 0.61
     - about 0.5
   * - write driver select and bitline to 50%
     - 0.5
     - not reached
     - 1.41 after CLK
   * - falling node to its rail
     - 0.3
     - not reached
     - 1.73 after CLK
   * - rising node to 90% through the pull-up
     - 0.3
     - not reached
     - 3.38 after CLK
   * - CLK to both nodes settled, write bench
     - 2.0
     - no write figure (latches)
     - 3.38

Three attempts were made on the column with hand-edited copies of its
extraction (write bench at ss, 1.2 V, -40 C), with the write margin at fs
taken on the schematic column over 5 samples.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 20

   * - Attempt
     - Write (ns)
     - Undriven line (% of VDD)
     - Worst write margin at fs, 1.5 V and 1.2 V (mV)
   * - none
     - 3.38
     - 49.6
     - 330.5 and 140.6
   * - 1. each write bitline held at VDD while the other is written
     - 3.34
     - 71.3
     - 365.6 and not run
   * - 2. cell pull-up 0.42/0.15 um
     - 2.37
     - 50.9
     - 225.0 and 61.9
   * - 3. pass gate 0.6 um, pull-down 0.9 um
     - 3.46
     - 41.2
     - 386.7 and 191.3
   * - 2 with a select PMOS of 3 um in the write driver
     - 2.01
     - 90.7
     - 225.0 and 61.9

Only the stronger pull-up shortens the rising node's part, and it costs the
write margin at 1.2 V, where its spread over the 5 samples was 0.373 against
the 0.222 that 256 cells need. lv_write_time therefore stays open with its
best figure of 3.38 ns on the drawn column, and the write assist of the next
step is the place to close it.

2.3 Falling edge, CLK to the next address latched
-------------------------------------------------

The whole falling-edge chain must end within the 5 ns low phase less the 1 ns
setup. The stages below are in order.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Stage
     - Budget (ns)
     - Before (ns)
     - After (ns)
   * - CLK to RDEN and WREN low
     - 0.5
     - 0.72 (block) and 1.45
     - 0.40 and 0.55
   * - WREN to the far WWL low
     - 0.6
     - 0.66
     - 0.60
   * - far word line to REPL_SENSE low
     - 0.7
     - 0.68
     - 0.65 to 0.71
   * - REPL_SENSE to OLAT low
     - 0.7
     - 0.73 (block)
     - 0.64
   * - REPL_SENSE to WRST_B low (restore)
     - 0.8
     - 1.48
     - 0.70
   * - REPL_SENSE to PRE_B low (precharge)
     - 1.2
     - 1.60 (block)
     - 1.11
   * - REPL_SENSE to LOPEN high
     - 1.0
     - LOPEN stops at 0.60 V
     - 1.01 to 1.03
   * - LOPEN to A, CE, WE and D latched
     - 0.5
     - never passed
     - 0.27 to 0.46
   * - CLK to the last latch output
     - 4.0
     - fails
     - 3.09 (read), 3.33 (write)
   * - AL to the row selection settled (block)
     - 1.0
     - 1.24 to 1.61
     - 0.69 to 0.91

The replica falls 39 to 187 ps after the last far word line reaches 10% of
VDD at tt, ss, ff, sf and fs, each at its own supply and at 1.2 V (block),
so both edges keep their order.

3. Rows at 1.2 V
================

The rows below are the project's own, run by ``signoff run`` in CI at
1.2 V with each corner at its own temperature. None is part of the locked
specification. The results are those of the clean-clone CI run of commit
5e25ccf (extracted column in the schematic periphery, hold on the schematic
cell).

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 12 24

   * - Row
     - Figure
     - Limit
     - Result
     - Bench, corner
   * - lv_read_access
     - CLK to Q
     - at most 5 ns
     - 4.87 ns
     - access, ss
   * - lv_write_time
     - CLK to both nodes within 10% of their rails
     - at most 2 ns
     - 3.38 ns (open)
     - write, ss
   * - lv_write_margin
     - word-line margin of a kept write, worst of 40
     - at least 0
     - 186 mV
     - wslice, fs
   * - lv_write_margin_spread
     - sigma over mean, 40 samples
     - at most 0.222
     - 0.133
     - wslice, fs
   * - lv_rbl_margin
     - RBL after a 20 ns read phase less the trip, worst of 10
     - at least 150 mV
     - 455 mV (ff)
     - readslice, ff and sf
   * - lv_hold_margin
     - hold margin, worst of 40, at -40 C and 125 C
     - at least 250 mV
     - 398 mV (ff, -40 C)
     - hold, ff and ss
   * - lv_floating_bitline
     - lowest level of the undriven write bitline in a write, every column
     - at least 50% of VDD
     - 49.6% at ss (open), 75.9% at fs
     - write, ss and fs

The hold margin is taken at both ends of the temperature range, because at
1.2 V it is lower cold (397.7 mV at ff, -40 C) than hot (440.4 mV at ff,
125 C), hold bench, schematic cell. The undriven write bitline keeps a row,
because it feeds the rising node of the written cell against its pull-down
with its restore off. It must stay above the cell's trip, taken as half of
VDD.

lv_write_time and lv_floating_bitline are open in the pending list with
their best figures. The 64-cycle pattern at 1.2 V (lv_pattern) runs under
``make lowvoltage`` and not in CI until lv_write_time is met.

4. Runs outside CI
==================

4.1 Pattern at 1.2 V
--------------------

``make lowvoltage`` ran the 64-cycle pattern through the march controller at
1.2 V, 100 MHz, at every corner at its own temperature (pattern bench,
extracted column, ``scripts/low_voltage.py pattern build/lowvoltage/pattern
--jobs 5``). Every corner read back all bits at 100 MHz, so no slower clock
was tried.

======  ===========  =======  ========  ===========================
Corner  Temperature  Clock    bits_ok   Worst unaddressed word line
======  ===========  =======  ========  ===========================
tt      25 C         100 MHz  512       5.24 mV
ss      -40 C        100 MHz  512       2.73 mV
ff      125 C        100 MHz  512       8.22 mV
sf      125 C        100 MHz  512       6.68 mV
fs      -40 C        100 MHz  512       4.54 mV
======  ===========  =======  ========  ===========================

4.2 Floor at 25 MHz
-------------------

The floor is the lowest supply at which both the access and the write bench
pass at 25 MHz, on their 25 MHz copies (extracted column, 200 ps maximum time
step). A read passes with Q settled at both values and the access at most
15 ns, three quarters of the 20 ns high phase. A write passes with both nodes
settled within 15 ns and the word read back. The search tried the top of the
range, 1.25 V, and then bisected from 0.85 V to 1.25 V to 25 mV (``python3
scripts/low_voltage.py floor build/lowvoltage/floor --jobs 5``, the second
half of ``make lowvoltage``, run on its own after the pattern half had
finished). At ff and sf every supply tried passed, so their floor is at or
below 0.875 V, the lowest point of the search.

======  ===========  ===============  ==========================  ==========================
Corner  Temperature  Floor            Access, write at the floor  First failing supply tried
======  ===========  ===============  ==========================  ==========================
tt      25 C         0.925 V          12.1 ns, 8.43 ns            0.900 V (access 15.2 ns)
ss      -40 C        1.075 V          12.3 ns, 9.44 ns            1.050 V (access 16.5 ns)
ff      125 C        0.875 V or less  6.49 ns, 3.22 ns            none
sf      125 C        0.875 V or less  8.20 ns, 5.15 ns            none
fs      -40 C        1.025 V          14.2 ns, 5.30 ns            1.000 V (access 18.8 ns)
======  ===========  ===============  ==========================  ==========================

The read fails first at every corner that failed, and the cold corners set
the floor. At fs, 0.95 V the read gave no value and the write read back no
bit. The goal of 1.0 V is reached at tt, ff and sf, and missed by 75 mV at ss
and 25 mV at fs, so the read assist of the next step must start at the cold
corners. The access time against supply at ss, tt and ff is below, drawn by
``make plots-low-supply`` from these runs and runs of its own at 1.5 V and
1.95 V.

.. image:: access_low_supply.png
   :width: 50%
