* ==============================================================================
* write_driver.spice  NMOS write-bitline pull-downs and restore
* ==============================================================================
.subckt write_driver D WREN_B WRST_B WBL WBLB VDD VSS

* data inverter
Xdb_p    DB     D       VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ two select gates, minimum
Xdb_n    DB     D       VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ two select gates, minimum

* WBL select, NOR of WREN_B and DB
Xsel_p1  SELP   WREN_B  VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ series pair, fast rise at ss
Xsel_p2  SEL    DB      SELP  VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ series pair, fast rise at ss
Xsel_n1  SEL    WREN_B  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ parallel pull-down, minimum
Xsel_n2  SEL    DB      VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ parallel pull-down, minimum

* WBLB select, NOR of WREN_B and D
Xselb_p1 SELBP  WREN_B  VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ series pair, fast rise at ss
Xselb_p2 SELB   D       SELBP VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ series pair, fast rise at ss
Xselb_n1 SELB   WREN_B  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ parallel pull-down, minimum
Xselb_n2 SELB   D       VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ parallel pull-down, minimum

* bitline pull-downs
Xdn_wbl  WBL    SEL     VSS   VSS  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58  $ 25 fF to 10% in 0.2 ns at ss
Xdn_wblb WBLB   SELB    VSS   VSS  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58  $ 25 fF to 10% in 0.2 ns at ss

* restore
Xup_wbl  WBL    WRST_B  VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ 25 fF within the precharge phase
Xup_wblb WBLB   WRST_B  VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ 25 fF within the precharge phase

.ends write_driver
