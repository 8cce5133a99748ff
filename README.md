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

Inputs must be set up 1 ns before the rising edge of CLK and held until its falling edge. Q is valid from the access time until the next read, and is held through write and idle cycles. From power-up until the first read Q is undefined and can sit near mid-rail (0.69 V on one bit in the access bench at ss, schematic). With CE low, or with the clock stopped low, the word lines stay low, RFOOT stays high and every bitline is held at VDD.

The march self-test controller `jabram_bist` drives the macro in the pattern bench through d_cosim. It launches each access on the falling edge of CLK, so the inputs are set up half a period before the rising edge that starts the access, and it samples Q on the rising edge after that access, while the macro still holds Q. Its diagonal mode writes word i with only bit i set, reads all 16 words, writes the inverse background, reads again, and counts the correct bits into `bits_ok` (512 when all are right, an unknown bit counting as wrong). The March C- mode with a sliding diagonal is reserved and not built yet.

## 3. Results

The table gives each figure with the run that made it: bench, corner and netlist. All figures come from the schematic with estimated wire loads; the column is not drawn yet, so no figure is extracted. The full list of open rows is `signoff/pending`.

| Row | Figure | Limit | Bench | Corner | Netlist |
|---|---|---|---|---|---|
| pattern_typical | 512 bits | at least 512 | pattern | tt | schematic |
| pattern | 512 bits at each corner | at least 512, extracted column | pattern | tt ss ff sf fs | schematic |
| read_access | 2.17 ns | at most 5, extracted | access | ss | schematic |
| hold_margin | 523 mV, worst of 40 | at least 250 | hold | ff and ss at 1.5 V, 125 C | schematic |
| rbl_margin | 849 mV (6 mV droop to a 1095 mV static trip) | at least 150, extracted | leak | ff | schematic |
| write_time | 0.82 ns | at most 2, extracted | write | ss | schematic |
| standby_current | 12.8 uA | at most 25 | standby | ff | schematic |
| supply_current | 0.127 mA | at most 0.4 | power | tt | schematic |
| reset_unknown | 0 bits | at most 0 | reset | none (Icarus) | RTL |
| access_typical (stretch) | 1.16 ns | at most 3 | access | tt | schematic |
| pattern_low_supply (stretch) | 512 bits | at least 512 | pattern | tt at 1.35 V | schematic |
| q_hold | 16 bits at each corner | at least 16 | qhold | tt ss ff sf fs | schematic |
| ce_blocks_write | 16 bits at each corner | at least 16 | qhold | tt ss ff sf fs | schematic |
| write_readback | 16 bits at each corner | at least 16 | write | tt ss ff sf fs | schematic |
| write_margin | 498 mV, worst of 40 | at least 0 | wmargin | sf | schematic |
| write_margin_spread | 0.082 | at most 0.222 | wmargin | sf, 40 samples | schematic |
| standby_bitlines | 1 (every RBL, WBL and WBLB at VDD) | at least 1 | standby | ff | schematic |

The rows model_access, march_failures, march_reads, setup_slack, hold_slack and route_violations are not measured yet, because the macro model, the March C- bench and the controller's flow are not built. The rows that the specification gives on the extracted column (pattern, read_access, rbl_margin, write_time) are met on the schematic only, and column_area waits for the drawn column.

The worst unaddressed word line in the pattern bench rose by 6.0 mV (ff). The hold margin ranged from 523 mV to 579 mV at ff and from 572 mV to 625 mV at ss. The off current per um measured at ff is 0.21 nA/um for nfet_01v8 (1 um by 0.15 um) and 12.0 nA/um for pfet_01v8 (1 um by 0.18 um), and the standby leakage inventory is in `doc/standby_leakage.rst`.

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
