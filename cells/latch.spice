* ==============================================================================
* latch.spice  transparent-high latch with pin driver
* ==============================================================================
.subckt latch D EN EN_B Q VDD VSS

* input stage, open while EN is high
Xin_p        in_p       D          VDD        VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.290 as=0.290 pd=2.58 ps=2.58   $ off in standby with D high
Xin_pen      store      EN_B       in_p       VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.290 as=0.290 pd=2.58 ps=2.58   $ off in hold
Xin_nen      store      EN         in_n       VSS  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86   $ store node in 0.1 ns at ss
Xin_n        in_n       D          VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86   $ store node in 0.1 ns at ss

* pin driver
Xq_p         Q          store      VDD        VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.18  ad=0.870 as=0.870 pd=6.58 ps=6.58   $ 20 fF pin, L 0.18 for standby
Xq_n         Q          store      VSS        VSS  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 20 fF pin

* feedback inverter, keeps Q pin noise off the store node
Xfb_p        fb         store      VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ one keeper gate, L 0.18 for standby
Xfb_n        fb         store      VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ one keeper gate

* keeper, closed while EN is low
Xkeep_p      keep_p     fb         VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds store node only
Xkeep_pen    store      EN         keep_p     VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds store node only
Xkeep_nen    store      EN_B       keep_n     VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds store node only
Xkeep_n      keep_n     fb         VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds store node only

.ends latch
