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
  | 8 pre lines  |   |    | PRE_B WRST_B OLAT LOPEN           |
  | NAND3 + drv  |---+--->| ordered by the replica row REPL   |
  | replica drv  |   |    +--+-----------------------------^--+
  +--+-----------+   |       |                             |
     | WWL RWL RFOOT REPL    | phases           REPL_SENSE |
  +--v---------------v-------v-----------------------------+--+
  | 16 x column: write_driver, 16 x bitcell, replica cell,    |
  | precharge, sense (drawn in Magic, extracted)              |
  +--+--------------------------------------------------------+
     | SO[15:0]
  +--v------------------------------+
  | output latches (latch), Q drive |---> Q[15:0]
  +---------------------------------+
```

CLK high is the access phase and CLK low the precharge phase. The address is predecoded from the latched address onto eight predecoded lines before the rising edge, and the clock enters each row only at its NAND3 row gate, through RDEN or WREN. Each row's two NAND3 gates and its WWL, RWL and RFOOT drivers form one row cell, which the decoder repeats 16 times beside the predecoder, the word-line header and the replica driver. At the falling edge RDEN and WREN fall first, and the replica row tells control when every word line is below threshold. Only then does the output latch close, do the bitlines restore and do the input latches open. Inputs may therefore change from the falling edge on. The replica line runs through a replica cell in every column (the three word-line gates of a bitcell, with no storage) in the same metal 1 as the word lines, and control senses it after the last column. Word lines, RFOOT and the replica line are chains of one segment a column, with the resistance of the drawn metal (2.19 ohm a segment for the 0.23 um lines, 1.26 ohm for the 0.40 um RFOOT).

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

The march self-test controller `jabram_bist` drives the macro in the pattern bench through d_cosim. It launches each access on the falling edge of CLK, so the inputs are set up half a period before the rising edge that starts the access, and it samples Q on the rising edge after that access, while the macro still holds Q. The compare of each read then takes four more rising edges (four 4-bit counts, two pair sums, their sum, and the accumulation), so that every step has a whole period at the slow corner. Its modes are given in the next table. In every mode `bits_ok` starts at 512 and loses one for each bit read wrong (an unknown bit counting as wrong), floored at 0, and `done` and `fail` rise with the compare of the last read.

| Mode | Sequence | Reads |
|---|---|---|
| 0 | diagonal pattern: word i written with only bit i set, every word read, the inverse written, every word read again | 32 |
| 1 | March C- on four backgrounds, then the sliding diagonal | 832 |
| 2 | March C- ⇕(w0); ⇑(r0,w1); ⇑(r1,w0); ⇓(r0,w1); ⇓(r1,w0); ⇕(r0) on the solid (0x0000), checkerboard (0x5555 and 0xAAAA on alternate words), row-stripe (0x0000 and 0xFFFF) and column-stripe (0x5555) backgrounds | 320 |
| 3 | sliding diagonal: in pass p of 16, word w holds 1 << ((w + p) mod 16), every word is read, the inverse is written and every word is read again | 512 |

The macro's real-number model, `model/jabram_model.sv`, has the ports of the macro and takes its timing, read current, bitline capacitance, sense trip, keeper, leakage, coupling and write time as parameters. Its access time is the sum of the clock branch, the word-line driver, the RFOOT stage, the bitline fall (C_RBL times the swing to the trip, over the net read current), the sense, and the output latch and Q driver. RBL is a real voltage in each column, stepped every 10 ps.

## 3. Results

The table gives each figure of `signoff run signoff/jabram.toml` as `.ci/run` ran it in a clean clone of commit 5e25ccf, with the bench and corner that made it. Every whole-macro and column figure comes from the drawn column, extracted with its wiring capacitance and standing for all 16 columns, inside the schematic periphery with estimated wire loads (netlist: extracted column). The hold figure comes from the schematic cell. signoff's own report calls these figures met on the schematic, because the periphery around the extracted column is not drawn. Every row of the specification is met. signoff/column.toml ended in SIGNOFF PASS and signoff/jabram.toml in SIGNOFF OPEN, because two of the project's own rows at 1.2 V (lv_write_time and lv_floating_bitline, marked open) are missed and stand in `signoff/pending` with their best figures. The release run was not repeated on this tree. `signoff/pending` also holds `ci_cost`, because CI still takes more than its budget (below). `signoff/pending` also holds `lv_pattern`, which runs under `make lowvoltage` until lv_write_time is met, and `probe_names`: signoff does not rename probes of the columns inside the macro for the extraction, so the macro benches name the extraction's cell nodes themselves and check every measured cell at its rails before its edge.

| Row | Figure | Limit | Bench | Corner | Netlist |
|---|---|---|---|---|---|
| pattern_typical | 512 bits | at least 512 | pattern | tt | extracted column |
| pattern | 512 bits at each corner | at least 512 | pattern | tt ss ff sf fs | extracted column |
| read_access | 1.89 ns | at most 5 | access | ss | extracted column |
| hold_margin | 524 mV, worst of 40 | at least 250 | hold | ff and ss at 1.5 V, 125 C | schematic cell |
| rbl_margin | 848 mV | at least 150 | leak | ff | extracted column |
| write_time | 1.11 ns | at most 2 | write | ss | extracted column |
| standby_current | 8.63 uA | at most 25 | standby | ff, clock stopped low or CE low | extracted column |
| supply_current | 0.269 mA | at most 0.4 | power | tt | extracted column |
| model_access | 0.98% to 2.17% | at most 15% | model | tt ss ff sf fs | model against extracted column |
| march_failures | 0 | at most 0 | march | none (Icarus) | model |
| march_reads | 832 words | at least 80 | march | none (Icarus) | model |
| reset_unknown | 0 bits | at most 0 | reset | none (Icarus) | RTL |
| setup_slack | 0.311 ns | at least 0 | flow | hd ss_n40C_1v44 and ff_n40C_1v95 | routed controller |
| hold_slack | 0.177 ns | at least 0 | flow | hd ss_n40C_1v44 and ff_n40C_1v95 | routed controller |
| route_violations | 0 | at most 0 | flow | none | routed controller |
| access_typical (stretch) | 1.04 ns | at most 3 | access | tt | extracted column |
| pattern_low_supply (stretch) | 512 bits | at least 512 | pattern | tt at 1.35 V | extracted column |
| column_area (reported) | 478.7 um2 | none | lvs of the column | none | layout |
| q_hold | 16 bits at each corner | at least 16 | qhold | tt ss ff sf fs | extracted column |
| ce_blocks_write | 16 bits at each corner | at least 16 | qhold | tt ss ff sf fs | extracted column |
| q_min_hold | 0.638 ns at -40 C, 0.870 ns at 125 C | at least 0.5 | access | ff at -40 C and 125 C | extracted column |
| write_readback | 16 bits at each corner, after a 0x0000 read | at least 16 | write | tt ss ff sf fs | extracted column |
| write_margin | 387 mV, worst of 40 | at least 0 | wslice | fs | extracted column |
| write_margin_spread | 0.091 | at most 0.222 | wslice | fs, 40 samples | extracted column |
| write_kept_hot | 40 of 40 samples kept after the restore | at least 1 each | wslice | ff, 40 samples | extracted column |
| standby_bitlines | 1 (every RBL, WBL and WBLB at VDD) | at least 1 | standby | ff | extracted column |
| wl_at_olat_close | 0.152% of VDD, worst corner ff | at most 10% | qhold | tt ss ff sf fs | extracted column |
| wl_at_restore | 0.208% of VDD, worst corner ff | at most 10% | qhold | tt ss ff sf fs | extracted column |
| wl_at_lopen | 0.313% of VDD, worst corner ff | at most 10% | qhold | tt ss ff sf fs | extracted column |
| olat_hold_slack | 0.286 ns, worst corner ff | at least 0 | qhold | tt ss ff sf fs | extracted column |
| slice_read_access | 2.32 ns, worst of 10 | at most 5 | readslice | ss, 10 samples | extracted column |
| slice_rbl_margin | 797 mV, worst of 10 | at least 150 | readslice | ff, 10 samples | extracted column |
| slice_rbl_margin_weak_keeper | 905 mV, worst of 10 | at least 150 | readslice | sf, 10 samples | extracted column |
| read_current | 42.4 uA | at least 25 | model | ss | extracted column |
| lv_read_access | 4.87 ns | at most 5 | access | ss at 1.2 V | extracted column |
| lv_write_time (open) | 3.38 ns | at most 2 | write | ss at 1.2 V | extracted column |
| lv_write_margin | 186 mV, worst of 40 | at least 0 | wslice | fs at 1.2 V | extracted column |
| lv_write_margin_spread | 0.133 | at most 0.222 | wslice | fs at 1.2 V, 40 samples | extracted column |
| lv_rbl_margin | 455 mV, worst of 10 | at least 150 | readslice | ff and sf at 1.2 V | extracted column |
| lv_hold_margin | 398 mV, worst of 40 | at least 250 | hold | ff and ss at 1.2 V, -40 C and 125 C | schematic cell |
| lv_floating_bitline (open) | 49.6% of VDD at ss, 75.9% at fs | at least 50% | write | ss and fs at 1.2 V | extracted column |

The model bench measures the far cell's net read current, the bitline capacitance, the sense trip and delay, the driver delays and the write time in block simulations at each corner, runs the model in Icarus with them and runs the macro's own access simulation. The model's access times agree with the transistors' within 1.10, 1.39, 0.98, 1.53 and 2.17% at tt, ss, ff, sf and fs. The routed controller has 791 instances (176 of them taps) and 7,229 um2 of cells in a 14,332 um2 die, and the flow took 2.9 minutes in the CI run. The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the timing diagram, the model's agreement, the march cases and the plots.

The four planted faults were each caught by the run. A WREN driver length typed as 1.8 um for 0.18 um moved write_time at ss to 2.47 ns. A read driver length of 1 um for 0.15 um, in the cell netlist and the column layout together, moved the model bench's read current at ss to 20.9 uA. A controller without the reset of fail left 1 unknown output bit. A missing RFOOT contact in the layout failed the column's LVS.

The write margin at fs has a mean of 449 mV and a sigma of 40.9 mV over its 40 samples, so the mean less 4.5 sigma (the point that 256 cells with at most 0.1% of macros failing need) is 265 mV. At 1.2 V the mean is 240 mV, the sigma 32.0 mV and the mean less 4.5 sigma 96 mV. These samples and those of the read slice differ from the earlier runs' (366 mV worst at fs, 2.18 ns worst read at ss), because ngspice draws each device's mismatch in netlist order and the slices now place fewer devices ahead of the column. Without mismatch the new slices agree with the old within 1 ps on every edge but one word line (7 ps), and the write margin at fs within 0.13 mV. In the leak bench at ff the far column's RBL and that of a copy with every read foot grounded both dip, by 8.2 mV and 9.9 mV, and the dip is word-line coupling at the falling edge. 0.2 ns before that edge, after 20 ns of the read phase, the grounded copy's RBL sits only 0.43 mV below the real one, because the 15 off read stacks leak about 1 nA in all, so in this kit a grounded foot would cost almost nothing at the specified corners. The hold margin was at least 524 mV at ff and 558 mV at ss. The figures of the leak bench in this paragraph come from the landed circuit (commit f651104) and were not taken again. The off current per um measured at ff is 0.21 nA/um for nfet_01v8 (1 um by 0.15 um) and 12.0 nA/um for pfet_01v8 (1 um by 0.18 um). The block benches at the crossings of the ranges are in doc/crossings.rst, and every one of them met its row.

The corners are locked as below. In this kit's models fs is the slow-n, fast-p corner and sf the fast-n, slow-p one, so fs bounds write-ability at the low supply and cold, and sf bounds bitline leakage against the weak p keeper at the high supply and hot.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 25 C | typical |
| ss | ss | 1.5 V | -40 C | high |
| ff | ff | 1.95 V | 125 C | low |
| sf | sf (fast n, slow p) | 1.95 V | 125 C | typical |
| fs | fs (slow n, fast p) | 1.5 V | -40 C | typical |

The drawn column is 4.03 um wide at its pitch and 116.9 um tall. It holds the 16 cells at a 5.88 um pitch (23.7 um2 a cell), the replica row above them, and the precharge, the sense and the write driver below them ([doc/column_layout.png](doc/column_layout.png)). It passes Magic's full rules and KLayout's deck with no error and matches its schematic in LVS (149 devices, 56 ports). Word lines, the replica line and RFOOT run in metal 1 across the column, the bitlines in metal 2 in the order WBL, RBL, VSS, VDD, WBLB. Its wiring capacitance is 172.5 fF, of which RBL takes about 22 fF.

The clean-clone CI run of commit 5e25ccf (`.ci/run` with an empty HOME and CI=true, under /usr/bin/time) exited 0 in 39.7 minutes of wall time with `-j 8` on 8 cores, and took 268 core-minutes of user and system time. That misses the budget of at most 200 core-minutes and the aim of 30 minutes, so `ci_cost` stands in `signoff/pending`. On a 2-core machine the same work would take about 134 minutes, over CI's 120-minute limit. The machine was slower than that of the earlier run of commit 67f6d08 (255 core-minutes, 37.7 minutes): the pattern bench, whose deck and circuit did not change, took 108 core-minutes against 84.4 there, so the cuts below do not show in the total. The table gives the core-minutes of each bench in the run of 5e25ccf, from the times of its run folders; the three planted faults took 6.5 more, and the column configuration, the build and the tests the rest.

| Bench | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|
| pattern | 6 | 108.0 | 19.1 |
| write | 7 | 28.0 | 4.4 |
| model | 5 | 24.8 | 6.4 |
| wslice | 120 | 24.7 | 0.4 |
| access | 5 | 19.9 | 5.6 |
| readslice | 50 | 11.2 | 0.3 |
| qhold | 5 | 10.9 | 2.3 |
| standby | 1 | 9.1 | 9.1 |
| power | 1 | 6.7 | 6.7 |
| flow | 1 | 5.8 | 5.8 |
| leak | 1 | 5.2 | 5.2 |
| march | 1 | 3.8 | 3.8 |
| hold | 240 | 3.4 | 0.1 |

A profile of one pattern run at tt (the run deck with `rusage all` after its transient, on the machine of that CI run, with three other runs beside it) took 1,444 s. Setup took 19 s, of which 14.3 s was subcircuit expansion. Device evaluation took 878 s (61%), matrix factorisation 354 s (25%), solves 48 s, truncation-error checks 73 s, and the remaining 76 s (5%) holds the rest, the event-driven bridges and the controller in d_cosim among it. The run took 7,937 time points, 1,531 of them rejected, and 33,846 iterations on 19,014 equations. The kit defines its model cards inside each transistor's subcircuit, so ngspice expands a copy for every instance (581,124 lines after expansion, 2.6 GB), and each evaluation is bound by memory. Four changes that leave the circuit alone were timed on the first 120 ns of the same run: Gear integration took 25% more iterations, a 200 ps step cap 24% more and a 2 ns cap 7% fewer, and device bypass on the access bench at ss cut evaluation by 10% but added 9% iterations. Only the 2 ns cap saved time, too little to change the steps of the bench that signs the pattern off, so the pattern deck and every figure it prints are unchanged.

The cuts come from the other benches and from the memory. The row decoder is now built from a row cell, so the write and read slices place only the rows they use, and the write slice sets each trial's header level without re-parsing its circuit (design failures, sections 6.1 and 6.2). A search run of the write slice at fs now takes 14 to 17 s against 42 to 44 s. The qhold and read-slice decks now take the same 1 ns step cap as the pattern, standby, power, leak and write-slice decks, which halves their runs; at ss it moved olat_hold_slack by 6 ps and slice_read_ns by 3 ps. The access and write decks keep their 50 ps cap, because with 1 ns several Q bits of the read at ss, 1.2 V crossed after the end of the 5 ns window, and the lowest level of the undriven write bitline, sampled more coarsely, read 50.2% of VDD and met lv_floating_bitline (design failures, sections 6.3 and 6.4). CI and the Makefile run ngspice with transparent huge pages for its heap (`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`), which gave bit-identical output and cut the first 120 ns of the pattern at tt from 144 s to 128 s; the pattern bench took 117 core-minutes in a CI run of commit f17ed93 without them and 108 with them. At the earlier run's speed the slices and the qhold deck give back about 45 core-minutes. The rows run as below: every row of `signoff/jabram.toml` and `signoff/column.toml` runs in CI, the 64-cycle pattern at 1.2 V (lv_pattern) and the floor search run under `make lowvoltage`, and the crossings and plots under `make crossings`, `make plots` and `make plots-low-supply`.

A whole-macro run peaks at 2.8 GB (the largest resident set in the CI run, measured with /usr/bin/time). No run was made on a 2-core machine.

## 4. Low supply

Beyond the specification, the macro works at 1.2 V. The periphery was budgeted stage by stage at ss, 1.2 V, -40 C and 100 MHz and rebuilt: LOPEN_B is a NAND of the inverted clock and the inverted replica, so the input latches open through an NMOS stack instead of three PMOS in series; the clock branches and the latches were resized; and the row decoder drives predecoded lines into NAND3 row gates. The cell and the drawn column are unchanged. At 1.2 V the 64-cycle pattern reads back all 512 bits at 100 MHz at tt, ss, ff, sf and fs (`make lowvoltage`), and the read meets 5 ns at ss (4.87 ns). The write takes 3.38 ns at ss, 1.2 V against 2 ns, because the rising node of the cell climbs through its weak pull-up; three attempts on the column did not close it without losing write margin, so it waits for the write assist. The floor, the lowest supply at which the access and write benches pass at 25 MHz, is 0.925 V at tt, 1.075 V at ss, 1.025 V at fs and 0.875 V or lower at ff and sf (`make lowvoltage`), so the cold corners set it. The budgets, the measured stages, the attempts and the floor runs are in [doc/low_voltage.rst](doc/low_voltage.rst). The rebuild cost power: the supply current at tt rose from 0.158 mA to 0.269 mA, against at most 0.4 mA, and the standby current at ff fell from 9.05 uA to 8.63 uA.

![access time against supply at 25 MHz](doc/access_low_supply.png)

## 5. Use

The tools that the project needs are `signoff` (the sign-off command, which must be installed on the machine), ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, Netgen and KLayout for the column, Python 3 with numpy and pytest, GNU make and patch, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the controller's flow, and the SKY130 kit under `$PDK_ROOT`. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the 64-cycle pattern of the whole macro at the typical corner, runs with

    make all && signoff sim signoff/jabram.toml pattern --corner tt

`make all` builds the controller for d_cosim and the column layout (`make layout`, build/layout/column.gds). The build and the tests, which `.ci/run` calls before it runs `signoff run` on every configuration in `signoff/`, run with

    make test

`make layout-png` draws doc/column_layout.png with the klayout module of `$PYTHON_EXE`, and `make crossings` runs the block benches at the crossings of the ranges (doc/crossings.rst). `make plots` runs the access bench at ss and ff, the hold bench at ff, the write-margin slice at fs with 40 samples and the access bench over supply and temperature at tt and ss, and draws the datasheet's plots from those runs with `scripts/plots.py`, which needs matplotlib beside numpy (matplotlib 3.11 from PyPI was used). `make lowvoltage` runs the 64-cycle pattern at 1.2 V at every corner, at a slower clock where 100 MHz fails, and then finds the lowest supply at which the 25 MHz copies of the access and write benches pass at each corner, by bisection to 25 mV (`scripts/low_voltage.py`). `make plots-low-supply` draws doc/access_low_supply.png from those floor runs and two runs of its own at 1.5 V and 1.95 V. `make flow` runs the stock OpenROAD flow on the controller into build/flow (`$FLOW_HOME` must name OpenROAD-flow-scripts), and `make march` runs the March C- bench around the model. `.ci/run` gives signoff one job a core, and no more jobs than the free memory holds at 2.6 GB each, the peak of a whole-macro run.

## 6. Repository

The folders hold the following.

| Folder | Contents |
|---|---|
| cells/ | one block a file: the cell, the column's leaves, the latch, control, and the row decoder with its row cell, predecoder, header and replica driver |
| netlist/ | column and top level, with the scripts that type them out |
| layout/ | the Magic script of the column and its PNG renderer |
| benches/ | ngspice decks, and the script that types out their pin vectors |
| rtl/ | the march controller and its d_cosim wrapper |
| tb/ | Icarus testbenches of the controller |
| model/ | the real-number model of the macro |
| flow/ | the stock-flow script of the controller, its settings and constraints |
| scripts/ | Python measurement code, the model, march and flow benches, and the plot generator |
| tests/ | pytest tests, their cases and the planted faults |
| signoff/ | the locked limits, the macro and column configurations and the pending list |
| doc/ | datasheet, design review, design failures, crossings, standby leakage and the plots |

The files `netlist/column.spice`, `netlist/jabram.spice`, `benches/*.vec`, `benches/access_25mhz.sp` and `benches/write_25mhz.sp` are generated by the scripts beside them and are committed with them; `make test` checks that they are up to date. `doc/column_layout.png` is drawn by `layout/render.py`, and the other PNGs in doc/ by `scripts/plots.py` from the runs of `make plots`. Every other netlist and deck is hand-written, and the column layout is drawn by `layout/column.tcl` at build time and never committed.
