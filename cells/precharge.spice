* ==============================================================================
* precharge.spice  read-bitline precharge PMOS
* ==============================================================================
.subckt precharge RBL PRE_B VDD VSS

Xpre  RBL  PRE_B  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ 35 fF within 1 ns at ss

.ends precharge
