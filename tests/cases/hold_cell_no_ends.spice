* ==============================================================================
* hold_cell_no_ends.spice  pair cut off before its .ends
* ==============================================================================
.subckt cell BL BLB WL VDD VSS
Xp1  Q   QB  VDD VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xn1  Q   QB  VSS VSS  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xp2  QB  Q   VDD VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
