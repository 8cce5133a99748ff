* ==============================================================================
* control.spice  clock branches and end-of-access sequencing
* ==============================================================================
.subckt control CLK CE WE REPL RDEN WREN WREN_B PRE_B WRST_B OLAT OLAT_B LOPEN LOPEN_B VDD VSS

* write enable complement
Xwe_p        we_b       WE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244 as=0.244 pd=2.26 ps=2.26   $ off in standby with WE high
Xwe_n        we_b       WE         VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86   $ four gate inputs

* ------------------------------------------------------------------------------
* Clock branches
* ------------------------------------------------------------------------------

* read enable
Xrden_g_p0   rden_b     CLK        VDD        VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ on in standby
Xrden_g_p1   rden_b     CE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ on in standby
Xrden_g_p2   rden_b     we_b       VDD        VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ on in standby
Xrden_g_n0   rden_b     CLK        rden_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58   $ RDEN in 0.4 ns at ss
Xrden_g_n1   rden_g_n0  CE         rden_g_n1  VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58   $ RDEN in 0.4 ns at ss
Xrden_g_n2   rden_g_n1  we_b       VSS        VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58   $ RDEN in 0.4 ns at ss
Xrden_p      RDEN       rden_b     VDD        VDD  sky130_fd_pr__pfet_01v8  w=16    l=0.18  ad=4.640 as=4.640 pd=32.58 ps=32.58  $ 17 row gates, L 0.18 for standby
Xrden_n      RDEN       rden_b     VSS        VSS  sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ 17 row gates and header

* write enable
Xwren_g_p0   wren_b     CLK        VDD        VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ on in standby
Xwren_g_p1   wren_b     CE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ on in standby
Xwren_g_p2   wren_b     WE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ on in standby
Xwren_g_n0   wren_b     CLK        wren_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58   $ WREN in 0.4 ns at ss
Xwren_g_n1   wren_g_n0  CE         wren_g_n1  VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58   $ WREN in 0.4 ns at ss
Xwren_g_n2   wren_g_n1  WE         VSS        VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58   $ WREN in 0.4 ns at ss
Xwren_p      WREN       wren_b     VDD        VDD  sky130_fd_pr__pfet_01v8  w=16    l=0.18  ad=4.640 as=4.640 pd=32.58 ps=32.58  $ 17 row gates, L 0.18 for standby
Xwren_n      WREN       wren_b     VSS        VSS  sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ 17 row gates and header

* write driver enable
Xwrenb_g_p0  wrenb_n    CLK        VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58   $ on in standby
Xwrenb_g_p1  wrenb_n    CE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58   $ on in standby
Xwrenb_g_p2  wrenb_n    WE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58   $ on in standby
Xwrenb_g_n0  wrenb_n    CLK        wrenb_g_n0 VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ drives one inverter
Xwrenb_g_n1  wrenb_g_n0 CE         wrenb_g_n1 VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ drives one inverter
Xwrenb_g_n2  wrenb_g_n1 WE         VSS        VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ drives one inverter
Xwrenb_mid_p wrenb_mid  wrenb_n    VDD        VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58   $ off in standby, L 0.18
Xwrenb_mid_n wrenb_mid  wrenb_n    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ drives the line buffer
Xwrenb_p     WREN_B     wrenb_mid  VDD        VDD  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ on in standby
Xwrenb_n     WREN_B     wrenb_mid  VSS        VSS  sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ 16 write drivers

* precharge off for a read
Xpre_g_p0    pre_clk_b  CLK        VDD        VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ on in standby
Xpre_g_p1    pre_clk_b  CE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ on in standby
Xpre_g_p2    pre_clk_b  we_b       VDD        VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ on in standby
Xpre_g_n0    pre_clk_b  CLK        pre_g_n0   VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ drives the PRE_B gate
Xpre_g_n1    pre_g_n0   CE         pre_g_n1   VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ drives the PRE_B gate
Xpre_g_n2    pre_g_n1   we_b       VSS        VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ drives the PRE_B gate
Xpre_p0      PRE_B      pre_clk_b  VDD        VDD  sky130_fd_pr__pfet_01v8  w=6     l=0.18  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ 16 precharge gates, off in standby
Xpre_p1      PRE_B      OLAT_B     VDD        VDD  sky130_fd_pr__pfet_01v8  w=6     l=0.18  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ 16 precharge gates, off in standby
Xpre_n0      PRE_B      pre_clk_b  pre_n0     VSS  sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ 16 precharge gates
Xpre_n1      pre_n0     OLAT_B     VSS        VSS  sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ 16 precharge gates

* restore off for a write
Xwrst_g_p0   wrst_clk_b CLK        VDD        VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ on in standby
Xwrst_g_p1   wrst_clk_b CE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ on in standby
Xwrst_g_p2   wrst_clk_b WE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ on in standby
Xwrst_g_n0   wrst_clk_b CLK        wrst_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ drives the WRST_B gate
Xwrst_g_n1   wrst_g_n0  CE         wrst_g_n1  VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ drives the WRST_B gate
Xwrst_g_n2   wrst_g_n1  WE         VSS        VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ drives the WRST_B gate
Xwrst_p0     WRST_B     wrst_clk_b VDD        VDD  sky130_fd_pr__pfet_01v8  w=6     l=0.18  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ 32 restore gates, off in standby
Xwrst_p1     WRST_B     write_hold_b VDD        VDD  sky130_fd_pr__pfet_01v8  w=6     l=0.18  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ 32 restore gates, off in standby
Xwrst_n0     WRST_B     wrst_clk_b wrst_n0    VSS  sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ 32 restore gates
Xwrst_n1     wrst_n0    write_hold_b VSS        VSS  sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ 32 restore gates

* ------------------------------------------------------------------------------
* End of access
* ------------------------------------------------------------------------------

* output latch enable, read phase only
Xolat_g_p0   olat_n     REPL       VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58   $ on in standby
Xolat_g_p1   olat_n     CE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58   $ on in standby
Xolat_g_p2   olat_n     we_b       VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58   $ on in standby
Xolat_g_n0   olat_n     REPL       olat_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ drives OLAT buffer
Xolat_g_n1   olat_g_n0  CE         olat_g_n1  VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ drives OLAT buffer
Xolat_g_n2   olat_g_n1  we_b       VSS        VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ drives OLAT buffer
Xolat_p      OLAT       olat_n     VDD        VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58   $ 16 output latches, off in standby
Xolat_n      OLAT       olat_n     VSS        VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ 16 output latches
Xolatb_p     OLAT_B     OLAT       VDD        VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58   $ on in standby
Xolatb_n     OLAT_B     OLAT       VSS        VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ 16 output latches

* write hold, the OLAT twin for a write
Xwhold_g_p0  write_hold_n REPL       VDD        VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ on in standby
Xwhold_g_p1  write_hold_n CE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ on in standby
Xwhold_g_p2  write_hold_n WE         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ on in standby
Xwhold_g_n0  write_hold_n REPL       whold_g_n0 VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ one inverter load
Xwhold_g_n1  whold_g_n0 CE         whold_g_n1 VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58   $ one inverter load
Xwhold_g_n2  whold_g_n1 WE         VSS        VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58   $ one inverter load
Xwhold_p     write_hold write_hold_n VDD        VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ off in standby, L 0.18
Xwhold_n     write_hold write_hold_n VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86  $ small load
Xwholdb_p    write_hold_b write_hold VDD        VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ on in standby
Xwholdb_n    write_hold_b write_hold VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86  $ small load

* input latch enable
Xlopen_p0    LOPEN      CLK        lopen_p0   VDD  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ series stack, on in standby
Xlopen_p1    lopen_p0   OLAT       lopen_p1   VDD  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ series stack, on in standby
Xlopen_p2    lopen_p1   write_hold VDD        VDD  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58  $ series stack, on in standby
Xlopen_n0    LOPEN      CLK        VSS        VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ 22 latches, closes on CLK
Xlopen_n1    LOPEN      OLAT       VSS        VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ 22 latches, closes on CLK
Xlopen_n2    LOPEN      write_hold VSS        VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ 22 latches, closes on CLK
Xlopenb_p    LOPEN_B    LOPEN      VDD        VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58   $ 22 latches, off in standby
Xlopenb_n    LOPEN_B    LOPEN      VSS        VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58   $ 22 latches

.ends control
