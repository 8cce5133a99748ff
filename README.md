# jabram

jabram is a 16-word by 16-bit single-port synchronous SRAM macro for a processor register file, built from the nfet_01v8 and pfet_01v8 devices of SKY130. It reads within 5 ns from 1.5 V to 1.95 V and from -40 C to 125 C, with clocks from 25 MHz to 100 MHz, and has no trim.

Each bit is an 8T cell: a 6T core written through two pass gates from a write bitline pair, and a two-transistor read port that discharges a single-ended read bitline (RBL). The source of every read driver on a row is tied to a row line, RFOOT, instead of ground. The row driver holds RFOOT at VDD on every row but the one being read, so an unselected cell has no voltage across its read stack and does not leak onto the precharged bitline, whatever it stores. This row-switched read foot removes the read-bitline leakage of the 15 unselected neighbours by construction.

## 1. Block diagram

The diagram shows the signal flow of one access.

```
  A[3:0] CE WE      D[15:0]                    CLK
     |   |  |          |                        |
  +--v---v--v----------v------------------------v---------+
  | input latches (latch), open while LOPEN is high       |
  +--+---------------+-----------------------+------------+
     |               |                       |
  +--v-----------+   |    +------------------v----------------+
  | row_decoder  |   |    | control                           |
  | 2 x 2:4 NAND |<--+----| RDEN WREN, own clock branches     |
  | 16 NOR2 sel  |   |    | PRE_B WRST_B OLAT LOPEN           |
  | NAND2 + drv  |---+--->| ordered by the replica row REPL   |
  | replica row  |   |    +--+--------------------------------+
  +--+-----------+   |       |
     | WWL RWL RFOOT | D     | phases
  +--v---------------v-------v--------------------------------+
  | 16 x column: write_driver, 16 x bitcell, precharge, sense |
  +--+--------------------------------------------------------+
     | SO[15:0]
  +--v------------------------------+
  | output latches (latch), Q drive |---> Q[15:0]
  +---------------------------------+
```

CLK high is the access phase and CLK low the precharge phase. The row select is decoded from the latched address before the rising edge, and the clock enters each row only at its last NAND2, through RDEN or WREN. At the falling edge RDEN and WREN fall first, and the replica row tells control when every word line is below threshold. Only then does the output latch close, do the bitlines restore and do the input latches open. Inputs may therefore change from the falling edge on.

## 2. Interface

The macro has the ports below. Every input is a static CMOS gate and every output is driven for a 20 fF load.

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | clock, access phase while high |
| CE | input | 1 | chip enable, active high, latched like the address |
| WE | input | 1 | write enable, active high, latched like the address |
| A | input | 4 | word address |
| D | input | 16 | write data |
| Q | output | 16 | read data, held until the next read |
| VDD, VSS | supply | 1 | 1.5 V to 1.95 V |

Inputs must be set up 1 ns before the rising edge of CLK and held until its falling edge. Q is valid from the access time until the next read, and is held through write and idle cycles. With CE low, or with the clock stopped low, the word lines stay low, RFOOT stays high and every bitline is held at VDD.

## 3. Results

The table gives each figure with the run that made it: bench, corner and netlist. All figures come from the schematic with estimated wire loads; the column is not drawn yet, so no figure is extracted. The full list of open rows is `signoff/pending`.

RESULTS_TABLE

## 4. Use

The tools that the project needs are `signoff` (the sign-off command, which must be installed on the machine), ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with numpy and pytest, GNU make and patch, and the SKY130 kit under `$PDK_ROOT`. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the 64-cycle pattern of the whole macro at the typical corner, runs with

    make rtl && signoff sim signoff/jabram.toml pattern --corner tt

The build and the tests, which `.ci/run` calls before it runs `signoff run` on every configuration in `signoff/`, run with

    make test

## 5. Repository

The folders hold the following.

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, and the script that types out the row decoder |
| netlist/ | column and top level, with the scripts that type them out |
| benches/ | ngspice decks, and the script that types out their pin vectors |
| rtl/ | the march controller and its d_cosim wrapper |
| tb/ | Icarus testbenches of the controller |
| scripts/ | Python measurement code |
| tests/ | pytest tests, their cases and the planted faults |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design failures and the standby leakage inventory |

The files `cells/row_decoder.spice`, `netlist/column.spice`, `netlist/jabram.spice` and `benches/*.vec` are generated by the scripts beside them and are committed with them; `make test` checks that they are up to date. Every other netlist and deck is hand-written.
