* column, extracted, two cells of the read port only
.subckt column RWL0 RWL1 RFOOT0 RFOOT1 PRE_B SO VDD VSS
X0 xcell0_rmid RWL0 rbl VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 xcell0_rmid xcell0_qb RFOOT0 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 xcell1_rmid RWL1 rbl VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 xcell1_rmid xcell1_qb RFOOT1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 xcell0_q xcell0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 w=0.75 l=0.15
X5 rbl PRE_B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1
+ l=0.15
X6 SO rbl VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 rbl VSS 12.5f
.ends
