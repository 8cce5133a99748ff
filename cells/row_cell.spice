* ==============================================================================
* row_cell.spice  row gates, word-line and foot drivers of one row
* ==============================================================================
.subckt row_cell SEL0 SEL1 RDEN WREN WWL RWL RFOOT VWL VDD VSS

* SEL0 comes from the PRE0 lines and SEL1 from the PRE1 lines. The select
* PMOS only hold an unselected gate high while its enable is high, so they
* are kept small to spare the predecoded lines.

* read row gate
Xrg_p0       rwl_b        RDEN         VDD          VDD  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ RWL off in 0.7 ns at ss 1.2 V, on in standby
Xrg_p1       rwl_b        SEL0         VDD          VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42          $ holds an unselected gate at ff 1.95 V, on in standby
Xrg_p2       rwl_b        SEL1         VDD          VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42          $ holds an unselected gate at ff 1.95 V, on in standby
Xrg_n0       rwl_b        RDEN         rg_n0        VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ RWL up 0.45 ns after RDEN at ss 1.2 V
Xrg_n1       rg_n0        SEL0         rg_n1        VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ settled before the enable, stack at ss 1.2 V
Xrg_n2       rg_n1        SEL1         VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ settled before the enable, stack at ss 1.2 V

* RWL driver, from the header
Xrwl_p       RWL          rwl_b        VWL          VDD  sky130_fd_pr__pfet_01v8  w=14    l=0.15  ad=4.060 as=4.060 pd=28.58 ps=28.58        $ far RWL in 0.3 ns at ss 1.2 V
Xrwl_n       RWL          rwl_b        VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ far RWL low in 0.3 ns at ss 1.2 V

* RFOOT driver
Xfoot_p      RFOOT        RWL          VDD          VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ RFOOT back within the low phase at ss 1.2 V, on in standby
Xfoot_n      RFOOT        RWL          VSS          VSS  sky130_fd_pr__nfet_01v8  w=12    l=0.15  ad=3.480 as=3.480 pd=24.58 ps=24.58        $ 16 read stacks, RFOOT under 30 mV at ss 1.2 V

* write row gate
Xwg_p0       wwl_b        WREN         VDD          VDD  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ WWL off in 0.7 ns at ss 1.2 V, on in standby
Xwg_p1       wwl_b        SEL0         VDD          VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42          $ holds an unselected gate at ff 1.95 V, on in standby
Xwg_p2       wwl_b        SEL1         VDD          VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42          $ holds an unselected gate at ff 1.95 V, on in standby
Xwg_n0       wwl_b        WREN         wg_n0        VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58          $ WWL up 0.45 ns after WREN at ss 1.2 V
Xwg_n1       wg_n0        SEL0         wg_n1        VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ settled before the enable, stack at ss 1.2 V
Xwg_n2       wg_n1        SEL1         VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ settled before the enable, stack at ss 1.2 V

* WWL driver, from the header
Xwwl_p       WWL          wwl_b        VWL          VDD  sky130_fd_pr__pfet_01v8  w=14    l=0.15  ad=4.060 as=4.060 pd=28.58 ps=28.58        $ far WWL in 0.3 ns at ss 1.2 V
Xwwl_n       WWL          wwl_b        VSS          VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58          $ far WWL low in 0.3 ns at ss 1.2 V

.ends row_cell
