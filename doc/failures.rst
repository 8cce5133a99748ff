.. =============================================================================
.. failures.rst  design failures met while building jabram
.. =============================================================================

=======================
jabram design failures
=======================

Each failure below was met in a run of the project, and is kept with its cause
and its fix.

1. Controller
=============

1.1 The pattern bench hung in d_cosim
-------------------------------------

The first typical pattern runs made no progress past the initial solution and
were stopped at the bench's 20 minute limit. The controller's d_cosim wrapper
had one 34-bit output port. The Icarus glue of d_cosim holds each port in one
32-bit word and loops forever on a wider port. A 2-bit wrapper ran normally.
The outputs were split into a 22-bit access port (CE, WE, A, D) and a 12-bit
flag port (done, fail, bits_ok). Icarus maps the ports in their order of
declaration, so the deck's node list did not change.

1.2 The compare missed setup at the slow corner
-----------------------------------------------

The stock flow on the first controller, with the slow Liberty at 1.44 V and a
5% derate, gave a setup slack of -27.6 ns. The compare of the sampled Q with
the expected word, its bit count and the sum into the count of good bits ran
from the rising edge to the falling one, half a period, and took about 33 ns
at slow. The compare now runs a whole period at each step and the count is
pipelined: four 4-bit counts, two pair sums, their sum, and the accumulation.
A version with three steps still missed by 0.30 ns in the sum, because the flow
maps each sum onto full-adder cells of about 2 ns at slow. With four steps the
flow gave +0.29 ns setup and +0.17 ns hold, and the worst path is now an input
of the test port.

1.3 The pattern ran past its stop time
--------------------------------------

The pipelined compare lands the last compare, and with it done, at about
710 ns, after the 700 ns stop of the pattern bench. The stop was moved to
730 ns, two periods after done.

2. Benches
==========

2.1 Whole-macro transients were slow
------------------------------------

A 100 ns piece of the pattern bench at tt took 175 s of transient analysis
for 1534 time points, a third of it in the sparse matrix factor. With the KLU
solver (``.options klu``) the same piece took 76 s for 1533 time points. Every
macro bench now uses KLU. With any XSPICE device in the deck, ngspice also
lowers the truncation-error tolerance trtol from 7 to 1 and overrides an
explicit ``.options trtol``. The decks set the control variable
``xtrtol=7``, which ngspice honours for such decks, to restore the usual
tolerance. Its effect on the run time was not measured on its own.

2.2 The standby bench printed no current
----------------------------------------

The first standby run at ff measured all four windows (12.0 uA to 12.8 uA)
and then stopped on ``max(halves)``. The ngspice control language has no
``max`` of a vector, so neither ``halves_pct`` nor ``idd_ua`` was printed and
the row was not measured. The bench now uses ``vecmax``.

2.3 The read-bitline margin was taken to a trip that was too low
----------------------------------------------------------------

The leak bench first took the sense trip as RBL at the moment the sense
output crossed VDD/2 during a fast read. On a falling bitline that point lags
the static trip by the slope times the inverter delay, and at ff it gave 790
mV to 853 mV, so the margin read 1091 mV. A copy of the sense cell with an
output latch as load, driven by a slow ramp in the same run, trips at 1095 mV.
The margin is now taken to the higher of the two trips, and reads 849 mV at
ff on the schematic.

3. Cell and column
==================

3.1 The write margin was too small at slow n, fast p
----------------------------------------------------

With the skewed corners placed as this kit's models have them, the write
margin moved to fs (slow n, fast p, 1.5 V, -40 C). The column-level
write-margin bench of the time (wmargin, a word line from a source, since
replaced by wslice) gave there a worst of 165 mV over 40 samples (schematic), a mean of 299 mV and a sigma of
53.5 mV, so the mean less 4.5 sigma was only 59 mV. The fast pull-up held the
node against the slow pass gate. The pull-up was lengthened from 0.15 um to
0.3 um, and the pass gate widened from 0.42 um to 0.5 um with the pull-down at
0.75 um to keep it 1.5 times the pass gate. The same bench then gave a mean of
444 mV, a sigma of 42 mV and a 4.5-sigma point of 254 mV. Lengthening the
pull-up alone reached 163 mV at 0.3 um and 188 mV at 0.4 um, because its sigma
stayed near 53 mV.

3.2 First DRC run of the drawn column
-------------------------------------

The first Magic run of the column script passed LVS but failed DRC in six
places. Gate-contact pads beside a 0.15 um gate left a 0.06 um poly notch, so
the pads now touch the gate. The Q and QB gate pads overlapped in x and sat
0.45 um apart, leaving a 0.12 um poly gap, so they were moved to 0.54 um. The
generator's PMOS well reaches 0.31 um past the diffusion, and the script's own
well rectangles at 0.18 um left notches, so they were extended to 0.31 um.
Word-line contacts sat too close to the next row's p-tap, so the cell grew to
give each word line 0.25 um to the next rail. Contact pads taller than a
0.23 um line notched metal 1 and were kept within the line. N-taps laid along
the rail had only 0.12 um of well around them and were turned across it.

3.3 Probes of the extracted column inside the macro
---------------------------------------------------

The first write run on the extracted column stopped on ``no such vector as
v(xdut.xcolumn0.xcell3.q)``. The extraction is flat and names a cell node
``xcell3_q``, and signoff renames a probe only where the path starts at a
column placed in the deck itself, not at the 16 columns inside the macro.
The macro benches now name cell nodes so that they reach the extraction:
write.sp lists them from the column instance and lets signoff rename them,
and standby.sp uses the flat names. The case stands in the pending list with
a ``tool:`` reason.

3.4 The standby inventory no longer matched the netlist
-------------------------------------------------------

The standby leakage inventory script flattened the netlists and looked up an
off current for every device size. The header decoupling gate (a device with
its drain on its source and its gate on a floating supply) and the new cell
sizes had no entry, so it stopped. The inventory table was typed from a log
that CI never made again, so the table, the script and its tests were removed.
The standby bench, which CI runs, gives the current.

3.5 The extracted pattern outran its time limit
-----------------------------------------------

With the extracted column and the per-column row-line chains, the pattern
bench at tt took 21 minutes of one thread where the schematic had taken about
7.5, and the first run was stopped at the bench's 20-minute limit. A run with
a maximum step of 200 ps in place of 100 ps read the same 512 bits and the
same worst unaddressed word line (9.12 mV against 9.12 mV) in 17.6 minutes.
The bench now uses 200 ps and a 40-minute limit.

3.6 Bench slips met while the slices and order rows were written
----------------------------------------------------------------

The first access run with the far foot measure was voided, because its window
ended at the falling clock edge while RWL at column 15 was still high, so the
measure of its fall found nothing. The window now ends 8 ns after the rising
edge. The first readslice run stopped on ``unknown subckt column``, because
the deck did not include the column netlist. Its next run stopped on a cell
probe built in a loop, which signoff does not rename for the extraction, so
every column probe of that deck is written out in full. The slice decks first
carried the wire segments of an earlier column pitch, and a sample run was
stopped when the top level changed. The segments are now ``.param`` values
that a test compares with the top-level script. The wslice bench's ``--at
search=0`` was refused until the deck used the parameter by name. The slice's
nearer columns still carried the pass and replica gates of the first cell
after the cell was resized, and had no wire on their segments. Both were
brought to the drawn cell and its extraction.

3.7 The grounded-foot droop was read as leakage
-----------------------------------------------

The leak bench printed 9.9 mV of droop for the grounded-foot copy against
8.2 mV for the real far column at ff, and the difference was first put down to
the keeper holding both bitlines. The waveforms of both RBLs over the read
phase showed otherwise. Each bitline rises about 40 mV above VDD by coupling at
the rising edge, settles back to VDD within about 15 ns, and dips at the
falling edge as the word line falls, before the output latch closes. The droop
figure is that dip. The 15 off read stacks of the copy leak about 1 nA, which
moves a bitline of some 40 fF by under 1 mV in 20 ns, keeper or not. The bench
now also prints the gap between the two bitlines 0.2 ns before the falling
edge (grounded_leak_mv), which reads 0.43 mV at ff.

4. Model
========

4.1 The model read 6% fast with the foot stage timed to RFOOT
-------------------------------------------------------------

The first model timed the RFOOT stage from RWL at 50% to RFOOT at 50%, and
started the bitline fall there. Its access was 6.3% below the transistors' at
tt and ss. In the read slice the word line is only two thirds up at that
moment and the read current is still building. The stage now runs from RWL at
50% to the start of the bitline fall, where the slice's straight RBL fall,
extended back, meets its starting level. The model then agreed within 2.1% at
all five corners. The change was measured in the slice and no factor was
fitted to the macro's figure.

4.2 The first planted read-port slip moved no row
-------------------------------------------------

A gate length of 1.5 um typed for the read driver's 0.15 um joined the node
between the two read devices to VSS in every drawn cell, and the same slip on
the read access device broke LVS, because the column script draws its bitline
and replica wiring for a short access device. Neither is a slip that the model
could measure. A read driver of
0.5 um length matched LVS but left 30.2 uA of read current at ss, which still
met the row of at least 25 uA. The planted fault uses a length of 1 um, which
matches LVS and gives 20.9 uA at ss, with the access at 3.17 ns on the
transistors and 3.12 ns in the model.


5. Low supply
=============

5.1 The input latches stopped following the pins at 1.2 V, cold
----------------------------------------------------------------

At ss, 1.2 V, -40 C and 100 MHz the access and write benches gave no figure,
and every cycle after the first repeated the first write (WWL of row 5 rose in
every cycle). A waveform of the access bench (schematic periphery, extracted
column) showed the falling-edge chain too long for the 5 ns low phase. From
the falling clock edge at 30.08 ns, WREN fell at 31.54 ns, the far write word
line at 32.19 ns, REPL_SENSE at 32.87 ns and the write hold at 33.44 ns. LOPEN,
a NOR3 whose three PMOS in series are the weakest devices of control at slow
and cold, then rose for 1.6 ns and reached only 0.6 V when the clock rose
again at 35.08 ns. The latches never opened fully, so AL0, WEL and the other
latched inputs kept the first cycle's values. LOPEN_B is now a NAND2 of the
inverted CLK and the inverted REPL_SENSE, so the latches open through an NMOS
stack and one PMOS stage, and the clock branches, the latches and the row
decoder were rebuilt to stage budgets at that corner (the low-voltage
document, section 2). The same access bench then read in 4.87 ns, and the
falling-edge chain ended 3.1 to 3.3 ns after the falling edge.

5.2 The write at 1.2 V stayed over 2 ns
---------------------------------------

With the rebuilt periphery the write bench at ss, 1.2 V, -40 C gave 3.38 ns
against 2 ns. WREN rose 0.43 ns after CLK and the far write word line about
0.5 ns later, but the falling node only reached its rail at 1.73 ns and the
rising node needed 1.65 ns more through the cell's 0.42/0.3 um pull-up, held
back by the undriven write bitline, which had drooped to 0.60 V. Three
attempts on the drawn column did not reach 2 ns without losing write margin
(the low-voltage document, section 2.2), so the row stays open until the
write assist.

5.3 A parallel run was killed for memory
----------------------------------------

A qhold run at ff and a standby run at ff ended with exit code -9 while more
than eight whole-macro runs shared the machine, each near 2.6 GB. Both passed
when run again. CI keeps its job count within the free memory at 2.6 GB a
run.

5.4 The planted WREN fault stopped applying
-------------------------------------------

The rebuilt control changed the line that the planted WREN driver fault
patches, so the patch no longer applied and the fault check would have
failed. Cut again on the new line as the same slip (w=48 typed as w=4.8), it
left write_time at ss at 1.38 ns, because the new WREN driver has a wide
margin. The planted fault is now a length of 1.8 um typed for 0.18 um on the
same device, which gave 2.47 ns (write bench at ss, extracted column).

6. Bench cost
=============

6.1 The write slice re-parsed its circuit for every trial
---------------------------------------------------------

Each write-slice run bisects the header supply in 16 transients of 11 ns, and
each trial set the level with ``alterparam`` and ``reset``, which re-parses the
whole netlist with the kit's models. A profile of one run at fs showed about
1.3 s of re-parse, 1.1 s of operating point and 1.7 s of transient for each
trial, 65 s in all. The level is now set with ``alter`` on the header source,
and the circuit is re-parsed only when the written value changes, because that
value also sets the cells' initial conditions. The run took 55 s and gave the
same figures (478.1 and 471.1 mV for sample 1 at fs).

6.2 Placing the whole decoder made the write slice 2.5 times longer
-------------------------------------------------------------------

The repair that let the write slice place the decoder instead of copying its
devices also placed 16 rows of drivers, of which the slice uses one. Its 120
runs in CI took 47 core-minutes instead of 19. The decoder is now a
predecoder, a header, 16 repeated row cells and a replica driver, and the
slices place the header, the rows they use, one row cell for the idle rows and
the replica driver. A first version left out the idle rows' loads, so RDEN,
WREN and the word lines rose about 40 ps early and the header node dipped
11 mV more. Lumped loads now stand for the idle rows' gates on RDEN and WREN
and their drivers' junctions on the header node. With their NMOS channels at
0 V they made the read slice 5 ps slow, because an unselected row gate's
stack sits charged, so the NMOS loads now sit at VDD. Without mismatch the
slices then agree with the old ones within 1 ps on every edge but one word
line, 7 ps later in the write slice, and the write margin at fs within
0.13 mV. A search run of the write slice at fs now takes 14 to 17 s.

6.3 A 1 ns step cap moved the read at 1.2 V out of its window
-------------------------------------------------------------

With the 1 ns cap that the pattern bench uses, the access bench at ss read
1.894 ns instead of 1.891 ns at 1.5 V, but at 1.2 V several Q bits crossed half
of VDD after the end of the 5 ns window, so lv_read_access gave no figure.
Crossings read between wider steps move, and Q rises slowly at 1.2 V, 4.87 ns
after the clock edge. Against a 20 ps cap, the 1 ns cap moved the read at ss
by 9 ps and the first movement of Q by 42 ps, where the 50 ps cap moved them
by 6 and 1 ps. The access bench keeps its 50 ps cap.

6.4 A 1 ns step cap met the floating-bitline row by sampling its dip coarsely
-----------------------------------------------------------------------------

The same cap on the write bench cut each run by half, and in the CI run of
commit f17ed93 lv_floating_bitline read 50.2% of VDD at ss, 1.2 V, against
49.6% with the 50 ps cap, so the row passed. The figure is the lowest level
of a slowly drooping line, and wider steps sample that dip less finely, while
at ss, 1.5 V the same cap read 1 point lower. A row must not be met by a
coarser measure, so the write bench keeps its 50 ps cap. The qhold and
read-slice decks keep the 1 ns cap: at ss it moved olat_hold_slack from 0.810
to 0.804 ns, the word-line levels at the falling-edge events by at most 0.08%
of VDD against a limit of 10%, slice_read_ns from 1.889 to 1.892 ns and the
read-slice bitline margin by 0.1 mV.
