* ==============================================================================
* bitcell.spice  8T cell with row-switched read foot
* ==============================================================================
.subckt bitcell WBL WBLB RBL WWL RWL RFOOT VDD VSS

* storage pair
Xpu_q   Q     QB    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.3   ad=0.122 as=0.122 pd=1.42 ps=1.42  $ lose to pass gate at fs, finish ss write
Xpd_q   Q     QB    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.75 l=0.15  ad=0.218 as=0.218 pd=2.08 ps=2.08  $ 1.5x pass gate, restore overlap
Xpu_qb  QB    Q     VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.3   ad=0.122 as=0.122 pd=1.42 ps=1.42  $ lose to pass gate at fs, finish ss write
Xpd_qb  QB    Q     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.75 l=0.15  ad=0.218 as=0.218 pd=2.08 ps=2.08  $ 1.5x pass gate, restore overlap

* write port
Xpg_q   WBL   WWL   Q     VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 4.5 sigma write margin at fs
Xpg_qb  WBLB  WWL   QB    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 4.5 sigma write margin at fs

* read port
Xrd     RMID  QB    RFOOT VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 25 uA net at ss with foot drop
Xra     RBL   RWL   RMID  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 25 uA net at ss with foot drop

.ends bitcell
