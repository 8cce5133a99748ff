* ==============================================================================
* sense.spice  skewed read-bitline inverter with keeper
* ==============================================================================
.subckt sense RBL SO VDD VSS

* skewed inverter
Xsp    SO   RBL  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58  $ trip above VDD/2
Xsn    SO   RBL  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ trip above VDD/2

* keeper
Xkeep  RBL  SO   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=4.0   ad=0.122 as=0.122 pd=1.42 ps=1.42  $ under a tenth of ss read current

.ends sense
