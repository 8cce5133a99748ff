* ==============================================================================
* replica_driver.spice  replica row driver, sourced from the header
* ==============================================================================
.subckt replica_driver RDEN WREN REPL VWL VDD VSS

* REPL runs through every column as a row of replica cells and is sensed
* after the last one. Each enable has a copy of the row gate's pull-up,
* and REPL falls only through the driver's series NMOS pair, so it falls
* after every real word line at every corner.

* replica row gates
Xrepl_rg_p   repl_r_b     RDEN         VDD          VDD  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58          $ REPL 80 ps after the far word line at ff 1.95 V, on in standby
Xrepl_rg_n   repl_r_b     RDEN         VSS          VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58          $ REPL up in 1.9 ns at ss 1.2 V
Xrepl_wg_p   repl_w_b     WREN         VDD          VDD  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58          $ REPL 80 ps after the far word line at ff 1.95 V, on in standby
Xrepl_wg_n   repl_w_b     WREN         VSS          VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58          $ REPL up in 1.9 ns at ss 1.2 V

* REPL driver, from the header
Xrepl_p0     REPL         repl_r_b     VWL          VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.320 as=2.320 pd=16.58 ps=16.58        $ REPL up in 1.9 ns at ss 1.2 V
Xrepl_p1     REPL         repl_w_b     VWL          VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.320 as=2.320 pd=16.58 ps=16.58        $ REPL up in 1.9 ns at ss 1.2 V
Xrepl_n0     REPL         repl_r_b     repl_n0      VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58          $ series pair, REPL 80 ps after the far word line at ff 1.95 V
Xrepl_n1     repl_n0      repl_w_b     VSS          VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58          $ series pair, REPL 80 ps after the far word line at ff 1.95 V

.ends replica_driver
