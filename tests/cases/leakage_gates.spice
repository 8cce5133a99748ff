* ==============================================================================
* leakage_gates.spice  inverter, NAND2 and a floating gate for the inventory
* ==============================================================================
.subckt inverter A Y VDD VSS
Xp   Y    A    VDD  VDD  sky130_fd_pr__pfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn   Y    A    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inverter

.subckt nand2 A B Y VDD VSS
Xpa  Y    A    VDD  VDD  sky130_fd_pr__pfet_01v8  w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb  Y    B    VDD  VDD  sky130_fd_pr__pfet_01v8  w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xna  Y    A    MID  VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb  MID  B    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nand2

.subckt top A B Y1 Y2 VDD VSS
Xinv   A  Y1      VDD VSS  inverter
Xnand  A  B  Y2a  VDD VSS  nand2
Rwire  Y2a  Y2  20
Cwire  Y2   VSS 1f
.ends top

* the inverter input hangs on a node that nothing drives
.subckt floating Y VDD VSS
Xinv   LOOSE  Y  VDD VSS  inverter
.ends floating

* two inverters fighting on one node
.subckt fight A Y VDD VSS
Xone   A  Y  VDD VSS  inverter
Xtwo   VSS Y  VDD VSS  inverter
.ends fight

.subckt unknown A Y VDD VSS
Xbuf   A  Y  VDD VSS  buffer
.ends unknown
