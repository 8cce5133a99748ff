.. =============================================================================
.. crossings.rst  block benches at the crossings of the ranges
.. =============================================================================

===========================
jabram crossings of ranges
===========================

1. Method
=========

The locked corners put each process corner at one end of the supply and
temperature ranges. Each block's shortest bench was also run once at the far
end of the ranges that its corner does not bound: slow and cold at both
supplies, fast and hot at the low supply, slow and hot, and each skewed corner
at the other end. The runs were made outside CI by

    make crossings

which runs, for each crossing ``P:V:T``,

    signoff sim signoff/jabram.toml access write --corner P --at vdd=V --at temp=T --samples 0
    signoff sim signoff/jabram.toml hold readslice --corner P --at vdd=V --at temp=T --samples 5
    signoff sim signoff/column.toml column_read --corner P --at vdd=V --at temp=T

and leaves its logs in build/crossings/. The access and write benches
simulate the whole macro with the extracted column, the hold bench one cell
(schematic), the readslice bench the far column at the end of its row lines
(extracted), and column_read the extracted column alone. The hold and readslice
figures are the worst of 5 mismatch samples. The locked limits are given for
comparison, although they are specified at other conditions.

2. Results
==========

The table gives every figure of these runs.

============  =====  ======  ======  =======  =======  =======  ======  =======  ========
Corner        VDD    Temp    Access  Write    Hold     Slice    Slice   Column   Far foot
                     (C)     (ns)    (ns)     (mV)     read     margin  read     (mV)
                                                       (ns)     (mV)    (ns)
============  =====  ======  ======  =======  =======  =======  ======  =======  ========
ss            1.5    -40     2.10    1.28     571      2.63     920     1.07     61
ss            1.95   -40     1.11    0.66     733      1.26     979     0.61     102
ff            1.5    125     1.29    0.81     555      1.50     581     0.58     109
ss            1.5    125     2.04    1.11     587      2.52     628     1.03     75
sf            1.5    -40     1.54    1.21     478      1.76     941     0.68     81
fs            1.95   125     1.12    0.64     717      1.28     700     0.58     125
============  =====  ======  ======  =======  =======  =======  ======  =======  ========

Every write bench read 0x0000 before its timed writes and read all 16 bits
back after the restore, and every access bench found Q settled at its rails.
No block stopped working and no row was missed, so no crossing needed a row of
its own. The lowest figure against its limit is the hold margin at sf, 1.5 V,
-40 C (478 mV, worst of 5, against 250 mV at the specified corners), and the
slowest read is the slice at ss, 1.5 V, -40 C (2.63 ns against 5 ns).

The qhold bench, which gates the falling-edge order, was run at two of the
crossings on the schematic column while the column was being drawn. At ss,
1.5 V, 125 C the highest word line at the far column stood at 0.007%, 0.066%
and 0.24% of VDD when the output latch closed, the restore started and the
input latches opened, with 0.475 ns of output latch hold slack. At ff, 1.5 V,
125 C the same figures were 0.023%, 0.20% and 0.34%, with 0.322 ns.
