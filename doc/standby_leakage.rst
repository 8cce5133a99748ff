.. =============================================================================
.. standby_leakage.rst  standby leakage of jabram by device width and state
.. =============================================================================

==============================
jabram standby leakage budget
==============================

1. Off current per um
=====================

Standby at fast, 1.95 V, 125 C is set by the devices that are off with the
full supply across them, so the budget counts off width, not blocks. The
offcurrent bench measures the drain current of one device with its gate on
its source and 1.95 V across it, at the widths and lengths of the first
macro (the cell's later 0.3 um pull-up and 0.5 um and 0.75 um NMOS are not
among them). The table gives a few of its figures (offcurrent bench, ff, kit
models).

=========  ======  ======  ==============
Device     W (um)  L (um)  Ioff (nA/um)
=========  ======  ======  ==============
nfet_01v8  0.42    0.15    0.19
nfet_01v8  1       0.15    0.21
nfet_01v8  4       0.15    0.44
nfet_01v8  1       0.18    0.028
pfet_01v8  0.42    0.15    35.9
pfet_01v8  1       0.15    195
pfet_01v8  8       0.15    173
pfet_01v8  0.42    0.18    8.1
pfet_01v8  1       0.18    12.0
pfet_01v8  4       0.18    1.1
pfet_01v8  40      0.18    1.08
pfet_01v8  0.42    4       0.023
=========  ======  ======  ==============

The pfet_01v8 at the minimum length of 0.15 um leaks between 36 nA/um and
195 nA/um, far above the nfet_01v8 and above the pfet at 0.18 um, and the
figures move with width because the kit's models are binned. Every PMOS that
is off in standby and off the access path is therefore 0.18 um long or
longer, and the minimum length is kept only where an access needs it: the sense
inverters and the write-bitline restore. The cell pull-ups are 0.3 um long for
the write margin at fs, which also cuts their leakage.

2. Simulated standby current
============================

The standby bench ramps the supply, writes a background with real cycles,
reads the opposite word so that every Q holds the opposite value, and stops
the clock first low and then high with CE low. Each 40 ns window starts 50 ns
after the last edge. The table gives the result (standby bench, ff, extracted
column, `.ci/run` in a clean clone of commit ce2d361).

==============  ==========  ===========
Background      Clock stop  IDD (uA)
==============  ==========  ===========
0x0000          low         8.63
0x0000          high        8.43
0xFFFF          low         8.60
0xFFFF          high        8.47
==============  ==========  ===========

The two halves of every window agree within 1.32%, and every measured cell
and Q held its value. The clock stopped high draws 0.13 uA to 0.21 uA less
than stopped low, and that difference was not broken down by device. The
word-line header is switched by RDEN and WREN, and the precharge and restore
gates take the latched CE, so with CE low and the clock high the word lines
stay low and every bitline stays held at VDD. The bench checks the measured
cells, Q, and the RBL, WBL and WBLB of every column at the start and end of
each window, and all of them held.
The worst figure of 8.63 uA is below the specification's 25 uA with 16 uA
to spare.
