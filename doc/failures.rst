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
