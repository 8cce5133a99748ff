* ==============================================================================
* bitcell.spice  8T cell with row-switched read foot
* ==============================================================================
.subckt bitcell WBL WBLB RBL WWL RWL RFOOT VDD VSS

* storage pair
Xpu_q   Q     QB    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ finish ss write, lose at sf
Xpd_q   Q     QB    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86  $ 1.5x pass gate
Xpu_qb  QB    Q     VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ finish ss write, lose at sf
Xpd_qb  QB    Q     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86  $ 1.5x pass gate

* write port
Xpg_q   WBL   WWL   Q     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width
Xpg_qb  WBLB  WWL   QB    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width

* read port
Xrd     RMID  QB    RFOOT VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 25 uA net at ss with foot drop
Xra     RBL   RWL   RMID  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 25 uA net at ss with foot drop

.ends bitcell
