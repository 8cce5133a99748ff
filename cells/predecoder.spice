* ==============================================================================
* predecoder.spice  address complements and the eight predecoded lines
* ==============================================================================
.subckt predecoder A0 A1 A2 A3 PRE0_0 PRE0_1 PRE0_2 PRE0_3 PRE1_0 PRE1_1 PRE1_2 PRE1_3 VDD VSS

* address complements
Xa0_p        a0_b         A0           VDD          VDD  sky130_fd_pr__pfet_01v8  w=5     l=0.18  ad=1.450 as=1.450 pd=10.58 ps=10.58        $ two predecode gates in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xa0_n        a0_b         A0           VSS          VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58          $ two predecode gates in 0.35 ns at ss 1.2 V
Xa1_p        a1_b         A1           VDD          VDD  sky130_fd_pr__pfet_01v8  w=5     l=0.18  ad=1.450 as=1.450 pd=10.58 ps=10.58        $ two predecode gates in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xa1_n        a1_b         A1           VSS          VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58          $ two predecode gates in 0.35 ns at ss 1.2 V
Xa2_p        a2_b         A2           VDD          VDD  sky130_fd_pr__pfet_01v8  w=5     l=0.18  ad=1.450 as=1.450 pd=10.58 ps=10.58        $ two predecode gates in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xa2_n        a2_b         A2           VSS          VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58          $ two predecode gates in 0.35 ns at ss 1.2 V
Xa3_p        a3_b         A3           VDD          VDD  sky130_fd_pr__pfet_01v8  w=5     l=0.18  ad=1.450 as=1.450 pd=10.58 ps=10.58        $ two predecode gates in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xa3_n        a3_b         A3           VSS          VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58          $ two predecode gates in 0.35 ns at ss 1.2 V

* PRE0 lines, each high when A1 A0 holds its number
Xpre0_0_g_p0 pre0_0_b     a0_b         VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_0_g_p1 pre0_0_b     a1_b         VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_0_g_n0 pre0_0_b     a0_b         pre0_0_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre0_0_g_n1 pre0_0_g_n0  a1_b         VSS          VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre0_0_p    PRE0_0       pre0_0_b     VDD          VDD  sky130_fd_pr__pfet_01v8  w=9     l=0.18  ad=2.610 as=2.610 pd=18.58 ps=18.58        $ eight row gates in 0.3 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_0_n    PRE0_0       pre0_0_b     VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ eight row gates in 0.3 ns at ss 1.2 V
Xpre0_1_g_p0 pre0_1_b     A0           VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_1_g_p1 pre0_1_b     a1_b         VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_1_g_n0 pre0_1_b     A0           pre0_1_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre0_1_g_n1 pre0_1_g_n0  a1_b         VSS          VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre0_1_p    PRE0_1       pre0_1_b     VDD          VDD  sky130_fd_pr__pfet_01v8  w=9     l=0.18  ad=2.610 as=2.610 pd=18.58 ps=18.58        $ eight row gates in 0.3 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_1_n    PRE0_1       pre0_1_b     VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ eight row gates in 0.3 ns at ss 1.2 V
Xpre0_2_g_p0 pre0_2_b     a0_b         VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_2_g_p1 pre0_2_b     A1           VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_2_g_n0 pre0_2_b     a0_b         pre0_2_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre0_2_g_n1 pre0_2_g_n0  A1           VSS          VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre0_2_p    PRE0_2       pre0_2_b     VDD          VDD  sky130_fd_pr__pfet_01v8  w=9     l=0.18  ad=2.610 as=2.610 pd=18.58 ps=18.58        $ eight row gates in 0.3 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_2_n    PRE0_2       pre0_2_b     VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ eight row gates in 0.3 ns at ss 1.2 V
Xpre0_3_g_p0 pre0_3_b     A0           VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_3_g_p1 pre0_3_b     A1           VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_3_g_n0 pre0_3_b     A0           pre0_3_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre0_3_g_n1 pre0_3_g_n0  A1           VSS          VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre0_3_p    PRE0_3       pre0_3_b     VDD          VDD  sky130_fd_pr__pfet_01v8  w=9     l=0.18  ad=2.610 as=2.610 pd=18.58 ps=18.58        $ eight row gates in 0.3 ns at ss 1.2 V, L 0.18 off in standby
Xpre0_3_n    PRE0_3       pre0_3_b     VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ eight row gates in 0.3 ns at ss 1.2 V

* PRE1 lines, each high when A3 A2 holds its number
Xpre1_0_g_p0 pre1_0_b     a2_b         VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_0_g_p1 pre1_0_b     a3_b         VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_0_g_n0 pre1_0_b     a2_b         pre1_0_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre1_0_g_n1 pre1_0_g_n0  a3_b         VSS          VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre1_0_p    PRE1_0       pre1_0_b     VDD          VDD  sky130_fd_pr__pfet_01v8  w=9     l=0.18  ad=2.610 as=2.610 pd=18.58 ps=18.58        $ eight row gates in 0.3 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_0_n    PRE1_0       pre1_0_b     VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ eight row gates in 0.3 ns at ss 1.2 V
Xpre1_1_g_p0 pre1_1_b     A2           VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_1_g_p1 pre1_1_b     a3_b         VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_1_g_n0 pre1_1_b     A2           pre1_1_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre1_1_g_n1 pre1_1_g_n0  a3_b         VSS          VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre1_1_p    PRE1_1       pre1_1_b     VDD          VDD  sky130_fd_pr__pfet_01v8  w=9     l=0.18  ad=2.610 as=2.610 pd=18.58 ps=18.58        $ eight row gates in 0.3 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_1_n    PRE1_1       pre1_1_b     VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ eight row gates in 0.3 ns at ss 1.2 V
Xpre1_2_g_p0 pre1_2_b     a2_b         VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_2_g_p1 pre1_2_b     A3           VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_2_g_n0 pre1_2_b     a2_b         pre1_2_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre1_2_g_n1 pre1_2_g_n0  A3           VSS          VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre1_2_p    PRE1_2       pre1_2_b     VDD          VDD  sky130_fd_pr__pfet_01v8  w=9     l=0.18  ad=2.610 as=2.610 pd=18.58 ps=18.58        $ eight row gates in 0.3 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_2_n    PRE1_2       pre1_2_b     VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ eight row gates in 0.3 ns at ss 1.2 V
Xpre1_3_g_p0 pre1_3_b     A2           VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_3_g_p1 pre1_3_b     A3           VDD          VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ line buffer in 0.35 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_3_g_n0 pre1_3_b     A2           pre1_3_g_n0  VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre1_3_g_n1 pre1_3_g_n0  A3           VSS          VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ line buffer in 0.35 ns at ss 1.2 V
Xpre1_3_p    PRE1_3       pre1_3_b     VDD          VDD  sky130_fd_pr__pfet_01v8  w=9     l=0.18  ad=2.610 as=2.610 pd=18.58 ps=18.58        $ eight row gates in 0.3 ns at ss 1.2 V, L 0.18 off in standby
Xpre1_3_n    PRE1_3       pre1_3_b     VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ eight row gates in 0.3 ns at ss 1.2 V

.ends predecoder
