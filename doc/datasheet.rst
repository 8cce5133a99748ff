.. =============================================================================
.. datasheet.rst  jabram 16x16 8T SRAM macro datasheet
.. =============================================================================

================
jabram datasheet
================

1. Description
==============

jabram is a 16-word by 16-bit single-port synchronous SRAM macro for a
processor register file, built from the nfet_01v8 and pfet_01v8 devices of
SKY130. Each bit is an 8T cell, a 6T core written through a pair of pass gates
and a two-transistor read port on a single-ended read bitline (RBL). The
source of every read driver on a row is tied to the row's RFOOT line, which the
row driver pulls low only for the row being read. The 15 unselected cells of a
column therefore have no voltage across their read stacks and draw no current
from RBL, whatever they store. The macro reads within 5 ns from 1.5 V to 1.95 V
and from -40 C to 125 C, with clocks from 25 MHz to 100 MHz, and has no trim.

The figures below come from three kinds of netlist, named in every table.

* *extracted*: the read column drawn in Magic and extracted with its wiring
  capacitance, standing for all 16 columns, inside the schematic periphery
  with estimated wire loads and the row-line resistance of the drawn metal.
* *schematic*: the hand-written netlists with junction areas.
* *model*: the real-number SystemVerilog model, with parameters from block
  simulations at the same corner.

2. Ports
========

The macro has the ports in the table. Every input is a static CMOS gate input
and every output is driven for a 20 fF load.

========  =========  =====  ==================================================
Port      Direction  Width  Function
========  =========  =====  ==================================================
CLK       input      1      clock, access phase while high
CE        input      1      chip enable, active high, latched like the address
WE        input      1      write enable, active high, latched like the address
A         input      4      word address
D         input      16     write data
Q         output     16     read data, held until the next read
VDD, VSS  supply     1      1.5 V to 1.95 V, n-wells at VDD, substrate at VSS
========  =========  =====  ==================================================

3. Timing
=========

CLK high is the access phase and CLK low the precharge phase. The input
latches are open while CLK is low and close at the rising edge, which starts
the access. Q changes only in a read and holds its value through write and idle
cycles. Early in a read Q can pass the value of the precharged bitline (0)
before the read value arrives.

::

                 tsu        thd
               |<--->|<----------->|
    CLK   _____|     |‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________|‾‾‾‾‾‾‾‾‾‾‾
    A CE  ==X====valid=============X===next========valid====
    WE D
                     |<-- tacc -->|              |<tqh>|
    Q     ===previous read========X====read data=======X====

The timing that the macro promises is given in the next table. Times are
measured at the pins, from CLK at 50% of VDD, with Q loaded by 20 fF.

=====================  ==========  ===========================================
Parameter              Limit       Note
=====================  ==========  ===========================================
clock frequency        25-100 MHz  duty 50%
tsu, input setup       1.0 ns      before the rising edge
thd, input hold        to the      inputs may change from the falling edge on
                       falling
                       edge
tacc, read access      5 ns max    CLK rise to the last Q crossing of 50%
tqh, Q hold            0.5 ns min  CLK rise of the next read to the first
                                   movement of Q by 10% of VDD
write time             2 ns max    CLK rise to both storage nodes within 10%
                                   of VDD of their rails
=====================  ==========  ===========================================

4. Operating range
==================

The macro is specified over the range in the table. Every figure is untrimmed.

==============  ===============================
Condition       Range
==============  ===============================
VDD             1.5 V to 1.95 V
temperature     -40 C to 125 C
clock           25 MHz to 100 MHz, duty 50%
process         tt, ss, ff, sf, fs
==============  ===============================

The corners are locked as below. In this kit's models fs is the slow-n,
fast-p corner and sf the fast-n, slow-p one, so fs bounds write-ability at the
low supply and cold, and sf bounds bitline leakage against the weak keeper at
the high supply and hot.

======  ===================  =======  ===========  ==========================
Corner  Process              VDD      Temperature  Resistors and capacitors
======  ===================  =======  ===========  ==========================
tt      tt                   1.8 V    25 C         typical
ss      ss                   1.5 V    -40 C        high
ff      ff                   1.95 V   125 C        low
sf      sf (fast n, slow p)  1.95 V   125 C        typical
fs      fs (slow n, fast p)  1.5 V    -40 C        typical
======  ===================  =======  ===========  ==========================

5. Characteristics
==================

The table gives every row of the specification and of the project with its
figure, as ``.ci/run`` ran ``signoff run signoff/jabram.toml`` in a clean
clone of commit 5e25ccf. The plots of the read waveform, the write-margin
histogram and the access time over supply and temperature were drawn by
``make plots`` from runs of the landed circuit before the 1.2 V rebuild
(commit f651104), and were not drawn again. A figure taken over mismatch samples is the worst sample.
The macro benches simulate the whole macro, the slices one column with its
row and control drivers. signoff's own report calls every transistor figure
"met on the schematic", because the periphery around the extracted column is
not drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 22 12 14 14 18

   * - Row
     - Figure
     - Limit
     - Corner
     - Netlist
     - Bench
   * - pattern_typical
     - 512 bits
     - at least 512
     - tt
     - extracted
     - pattern
   * - pattern
     - 512 bits at each corner
     - at least 512
     - tt ss ff sf fs
     - extracted
     - pattern
   * - read_access
     - 1.89 ns
     - at most 5 ns
     - ss
     - extracted
     - access
   * - hold_margin
     - 524 mV, worst of 40 (ff), 558 mV (ss)
     - at least 250 mV
     - ff, ss at 1.5 V, 125 C
     - schematic cell
     - hold
   * - rbl_margin
     - 848 mV
     - at least 150 mV
     - ff
     - extracted
     - leak
   * - write_time
     - 1.11 ns
     - at most 2 ns
     - ss
     - extracted
     - write
   * - standby_current
     - 8.63 uA
     - at most 25 uA
     - ff, clock stopped low or CE low
     - extracted
     - standby
   * - supply_current
     - 0.269 mA
     - at most 0.4 mA
     - tt
     - extracted
     - power
   * - model_access
     - 0.98% to 2.17%
     - at most 15%
     - tt ss ff sf fs
     - model against extracted
     - model
   * - march_failures
     - 0
     - at most 0
     - none
     - model
     - march
   * - march_reads
     - 832 words
     - at least 80
     - none
     - model
     - march
   * - reset_unknown
     - 0 bits
     - at most 0
     - none
     - RTL
     - reset
   * - setup_slack
     - 0.311 ns
     - at least 0
     - hd ss_n40C_1v44, ff_n40C_1v95
     - routed controller
     - flow
   * - hold_slack
     - 0.177 ns
     - at least 0
     - hd ss_n40C_1v44, ff_n40C_1v95
     - routed controller
     - flow
   * - route_violations
     - 0
     - at most 0
     - none
     - routed controller
     - flow
   * - access_typical (stretch)
     - 1.04 ns
     - at most 3 ns
     - tt
     - extracted
     - access
   * - pattern_low_supply (stretch)
     - 512 bits
     - at least 512
     - tt at 1.35 V
     - extracted
     - pattern
   * - column_area (reported)
     - 478.7 um2
     - none
     - none
     - layout
     - LVS of the column
   * - q_hold
     - 16 bits at each corner
     - at least 16
     - tt ss ff sf fs
     - extracted
     - qhold
   * - ce_blocks_write
     - 16 bits at each corner
     - at least 16
     - tt ss ff sf fs
     - extracted
     - qhold
   * - q_min_hold
     - 0.638 ns (-40 C), 0.870 ns (125 C)
     - at least 0.5 ns
     - ff at -40 C and 125 C
     - extracted
     - access
   * - write_margin
     - 387 mV, worst of 40
     - at least 0
     - fs
     - extracted
     - wslice
   * - write_margin_spread
     - 0.091
     - at most 0.222
     - fs, 40 samples
     - extracted
     - wslice
   * - write_kept_hot
     - 40 of 40 kept
     - 1 each
     - ff, 40 samples
     - extracted
     - wslice
   * - write_readback
     - 16 bits at each corner
     - at least 16
     - tt ss ff sf fs
     - extracted
     - write
   * - standby_bitlines
     - 1
     - at least 1
     - ff
     - extracted
     - standby
   * - wl_at_olat_close
     - 0.152% of VDD (ff)
     - at most 10%
     - tt ss ff sf fs
     - extracted
     - qhold
   * - wl_at_restore
     - 0.208% of VDD (ff)
     - at most 10%
     - tt ss ff sf fs
     - extracted
     - qhold
   * - wl_at_lopen
     - 0.313% of VDD (ff)
     - at most 10%
     - tt ss ff sf fs
     - extracted
     - qhold
   * - olat_hold_slack
     - 0.286 ns (ff)
     - at least 0
     - tt ss ff sf fs
     - extracted
     - qhold
   * - slice_read_access
     - 2.32 ns, worst of 10
     - at most 5 ns
     - ss, 10 samples
     - extracted
     - readslice
   * - slice_rbl_margin
     - 797 mV, worst of 10
     - at least 150 mV
     - ff, 10 samples
     - extracted
     - readslice
   * - slice_rbl_margin_weak_keeper
     - 905 mV, worst of 10
     - at least 150 mV
     - sf, 10 samples
     - extracted
     - readslice
   * - read_current
     - 42.4 uA
     - at least 25 uA
     - ss
     - extracted
     - model
   * - offcurrent_n, offcurrent_p (reported)
     - 0.214 nA/um, 12.0 nA/um
     - none
     - ff
     - schematic devices
     - offcurrent

6. Area
=======

The drawn column is 4.03 um wide and 116.9 um tall, 478.7 um2 by its bounding
box with the implant overhang (LVS of the column, layout). It holds the 16
cells at a 5.88 um pitch (23.7 um2 a cell), the replica cell above them, and the
precharge, the sense and the write driver below them. It passes Magic's full
rules and KLayout's deck with no error and matches its schematic in LVS, with
149 devices and 56 ports. Sixteen columns take 7,660 um2. The row decoder,
control and the latches are not drawn, so the macro's area is not given.

.. image:: column_layout.png
   :width: 30%

7. Supply currents
==================

The standby current with the clock stopped low, or stopped high after a cycle
with CE low, the worst data background and the worst Q, is 8.63 uA at ff
(standby bench, extracted), against at most 25 uA. With CE low, or with the
clock stopped low, the word lines stay low, RFOOT stays high and every bitline
is held at VDD. A clock stopped high after a cycle with CE high holds that
access open, with its word line high, and is not standby. The supply current
at 50 MHz with alternating writes and reads of complementary words (addresses
5 and 10) is 0.269 mA at tt (power bench, extracted), against at most
0.4 mA, which is 9.7 pJ a cycle at 1.8 V. The off current per um at ff is
0.214 nA/um for nfet_01v8 (1 um by 0.15 um) and 12.0 nA/um for pfet_01v8
(1 um by 0.18 um) (offcurrent bench, schematic devices).

8. Margins
==========

The hold margin is the rotated-axis butterfly margin of one cell with its
loop broken, at 1.5 V and 125 C, over 40 mismatch samples at each of ff and ss
(hold bench, schematic cell). The worst is 524 mV at ff and 558 mV at ss,
against at least 250 mV. Its butterfly at ff for the nominal cell is below.

.. image:: hold_butterfly.png
   :width: 40%

The write margin is the lowest word-line level at which a write through the
decoder, driver and control sequence still flips the far cell and keeps it
after the restore, below VDD, at fs with 40 mismatch samples (wslice bench,
extracted). The worst of 40 is 387 mV, the mean 449 mV and the sigma 40.9 mV,
so the mean less 4.5 sigma, the point that 256 cells with at most 0.1% of
macros failing need, is 265 mV. Both write directions at the full word line
were kept after the restore in all 40 samples at ff.

.. image:: write_margin_histogram.png
   :width: 45%

The read-bitline margin is the lowest far-column RBL after a 20 ns read phase
with 15 neighbours holding the discharging value, less the sense trip, at ff
(leak bench, extracted). It is 848 mV, with 8.2 mV of droop to a 1095 mV
static trip. A copy of the column with every read foot grounded sits 0.43 mV
below the real one 0.2 ns before the falling edge, so in this kit the 15 off
read stacks leak about 1 nA in all at the specified corners.

9. Read access
==============

The access time is the time from CLK at 50% to the last Q crossing 50% of
VDD, the worst of 16 bits and of a read moving Q up and one moving Q down,
with every bit of the word discharging through one RFOOT driver. It is
1.89 ns at ss and 1.04 ns at tt (access bench, extracted). The plot gives it
over the supply range at three temperatures at tt and ss, from ``make plots``.

.. image:: access_supply_temperature.png
   :width: 50%

The waveforms of the far column's RBL and Q in the reads at ss and ff, from
the same runs as the rows, are below (access bench, extracted).

.. image:: read_waveform.png
   :width: 90%

10. Model
=========

The model ``model/jabram_model.sv`` takes every parameter from block
simulations at the same corner, made by the model bench in each CI run, and its
access time is compared with the whole macro's access simulation at that
corner. The table gives the figures of the CI run (model bench, extracted
column for the blocks and the macro).

=======  ========  ========  =======  ==========  ========  =======
Corner   Model     Macro     Error    Read        C_RBL     Trip
         (ns)      (ns)      (%)      current     (fF)      (V)
                                      (uA)
=======  ========  ========  =======  ==========  ========  =======
tt       1.082     1.098     1.45     84.7        33.8      0.929
ss       2.072     2.099     1.29     42.4        31.8      0.731
ff       0.862     0.880     2.07     106.1       35.8      1.097
sf       0.952     0.971     1.94     102.4       34.4      1.001
fs       1.779     1.796     0.95     42.9        32.9      0.824
=======  ========  ========  =======  ==========  ========  =======

11. Self-test controller
========================

The march controller ``jabram_bist`` launches each access on the falling edge
and samples Q on the rising edge after the access. Mode 1 runs March C-
⇕(w0); ⇑(r0,w1); ⇑(r1,w0); ⇓(r0,w1); ⇓(r1,w0); ⇕(r0) on the solid,
checkerboard, row-stripe and column-stripe backgrounds, then a sliding
diagonal, which moves one position in each of 16 passes, with every word read
after each write and after its inverse. Around the model it read 832 words
with no failure (march bench). The planted cases of the march bench and the
elements that caught them are listed in the table. M1 to M5 are the March C-
elements after the first write, D1 the reads of the diagonal and D3 the reads
of its inverse. The foot bridge joins row 8's foot to ground while row 7 is
read, on top of 300 nA of leakage from every cell that holds 1, so the read of
row 7 flips only when most of its column holds 1, which only the inverse
diagonal does. The same leakage without the bridge reads clean.

===============  ===================================  ======================
Case             Built by                             Caught by
===============  ===================================  ======================
stuck-at 0       the testbench, word 5 bit 9          M1 to M5, D1, D3
transition up    the testbench, word 10 bit 2         M1 to M5, D1, D3
coupling up      the testbench, word 6 bit 12 rising  M1, M2, M4, M5
                 forces word 7 bit 12 to 0
coupling down    the testbench, word 9 bit 3 rising   M1, M3, D3
                 forces word 8 bit 3 to 1
foot bridge      a patch on a copy of the model       D3 only
===============  ===================================  ======================

The routed controller has 791 instances, 176 of them taps, with 7,229 um2 of cells in a 14,332 um2 die, on sky130hd, from the
stock OpenROAD flow with the slow Liberty at 1.44 V and the fast one at 1.95 V,
a 5% derate and a 10 ns clock. Its constraints take Q as an input 5 ns after
the rising edge and the measured hold of Q, 0.5 ns, as its minimum delay.

12. Noise
=========

Noise is not a row of this specification, and no noise analysis was run.
ngspice has no periodic noise analysis and its devices are silent in a
transient, so no transient figure above includes device noise. The read-bitline
margin to the sense trip, 848 mV at ff, is the guard of the single-ended read.

13. Low supply
==============

The macro also works below its specified range. At 1.2 V the 64-cycle pattern
reads back all 512 bits at 100 MHz at tt, ss, ff, sf and fs, each at its own
temperature (pattern bench, extracted column, ``make lowvoltage``). The rows
below hold it at 1.2 V to the specification's timing and margins, and run in
CI (low-voltage document, section 3).

The figures are those of the clean-clone CI run of commit 5e25ccf, on the
extracted column.

.. list-table::
   :header-rows: 1
   :widths: 26 24 16 24

   * - Row
     - Figure
     - Limit
     - Corner at 1.2 V
   * - lv_read_access
     - 4.87 ns
     - at most 5 ns
     - ss
   * - lv_write_time (open)
     - 3.38 ns
     - at most 2 ns
     - ss
   * - lv_write_margin
     - 186 mV, worst of 40
     - at least 0
     - fs
   * - lv_write_margin_spread
     - 0.133
     - at most 0.222
     - fs
   * - lv_rbl_margin
     - 455 mV, worst of 10
     - at least 150 mV
     - ff and sf
   * - lv_hold_margin
     - 398 mV, worst of 40 (schematic cell)
     - at least 250 mV
     - ff and ss, -40 C and 125 C
   * - lv_floating_bitline (open)
     - 49.6% of VDD at ss, 75.9% at fs
     - at least 50%
     - ss and fs

The write at 1.2 V takes longer than 2 ns, because the rising node of the
written cell climbs through its weak pull-up after the falling node has
settled. It waits for the write assist. The floor, the lowest supply at which
the access and write benches pass at 25 MHz, is given for every corner in the
low-voltage document, section 4. The access time at 25 MHz against supply is
below (access bench at 25 MHz, extracted column).

.. image:: access_low_supply.png
   :width: 50%
