jabram read slice, far column at the end of its row lines, with mismatch
* ==============================================================================
* readslice.sp  read access and bitline margin of the far column
* ==============================================================================

* The far column sits at the end of the RWL and RFOOT chains of rows 0 and 1,
* driven by the row decoder and sequenced by the control block from CLK. On
* both rows the 15 nearer columns are read stacks of their own, holding 1,
* each on a bitline with its precharge, sense inverter and output latch.
* Row 0 of the far column holds 0 and rows 1 to 15 hold 1.
*
* Row 0 is read with a 20 ns phase from 5 ns, and RBL is taken at its lowest
* before the output latch closes. Row 1 is read at 30 ns, so Q rises, and
* row 0 again at 40 ns, so Q falls. The trip of the sense inverter is RBL
* when SO crosses VDD/2 in the read of row 1, or the static trip of a copy of
* the sense cell under a slow ramp, whichever is higher.

* ------------------------------------------------------------------------------
* Row-line wire
* ------------------------------------------------------------------------------
* Segments of one column pitch and the replica return, as the top-level
* netlist has them for the drawn column. They must follow that netlist.
.param word_line_ohm   = 2.19
.param foot_ohm        = 1.26
.param repl_return_ohm = 35

* Wire of one nearer column on each row line, as the column's extraction
* gives it for its own segment.
.param segment_cap     = 1f

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------
vdd       vdd       0  {vdd}
vhigh     high_src  0  {vdd}
vlow      low_src   0  0
vclk      clk_src   0  pwl(0 0  5n 0  5.15n {vdd}  25n {vdd}  25.15n 0
+                          30n 0  30.15n {vdd}  35n {vdd}  35.15n 0
+                          40n 0  40.15n {vdd}  45n {vdd}  45.15n 0)
va0       a0_src    0  pwl(0 0  27n 0  27.15n {vdd}  37n {vdd}  37.15n 0)

* control and address inputs as from the input latches
rclk      clk_src   clk  200
rce       high_src  ce   1k
rwe       low_src   we   1k
ra0       a0_src    a0   1k
ra1       low_src   a1   1k
ra2       low_src   a2   1k
ra3       low_src   a3   1k

* ------------------------------------------------------------------------------
* Control and row decoder
* ------------------------------------------------------------------------------
xcontrol  clk ce we repl_sense rden wren wren_b pre_b wrst_b olat olat_b lopen lopen_b
+         vdd 0  control
xpredecoder  a0 a1 a2 a3
+            pre0_0 pre0_1 pre0_2 pre0_3 pre1_0 pre1_1 pre1_2 pre1_3  vdd 0  predecoder
xheader   rden wren vwl vdd  vdd 0  wl_header
xrow0     pre0_0 pre1_0  rden wren  wwl0 rwl0 rfoot0  vwl  vdd 0  row_cell
xrow1     pre0_1 pre1_0  rden wren  wwl1 rwl1 rfoot1  vwl  vdd 0  row_cell

* One row cell, on the lines of row 15, stands for rows 2 to 15, each of its
* lines joined to those of rows 2 to 15 in the far column.
xidle     pre0_3 pre1_3  rden wren  wwl_idle rwl_idle rfoot_idle  vwl  vdd 0  row_cell

xreplica  rden wren repl vwl  vdd 0  replica_driver

* gates and drivers of the other 13 rows
* Their 26 driver PMOS are off, with their sources on vwl. They take four
* devices, as the kit's models end at 100 um. The NMOS keep their channel at
* VDD, as an unselected row gate's stack sits charged. Of the predecoded
* lines only PRE0_0 and PRE0_1 move here; they also carry rows 4, 8, 12 and
* 5, 9, 13.
xload_rden_p    vdd  rden     vdd  vdd  sky130_fd_pr__pfet_01v8  w=32.5  l=0.15  ad=9.425 as=9.425 pd=65.58 ps=65.58
xload_rden_n    vdd  rden     vdd  0    sky130_fd_pr__nfet_01v8  w=32.5  l=0.15  ad=9.425 as=9.425 pd=65.58 ps=65.58
xload_wren_p    vdd  wren     vdd  vdd  sky130_fd_pr__pfet_01v8  w=32.5  l=0.15  ad=9.425 as=9.425 pd=65.58 ps=65.58
xload_wren_n    vdd  wren     vdd  0    sky130_fd_pr__nfet_01v8  w=32.5  l=0.15  ad=9.425 as=9.425 pd=65.58 ps=65.58
xload_vwl0      0    vdd      vwl  vdd  sky130_fd_pr__pfet_01v8  w=91    l=0.15  ad=26.39 as=26.39 pd=182.6 ps=182.6
xload_vwl1      0    vdd      vwl  vdd  sky130_fd_pr__pfet_01v8  w=91    l=0.15  ad=26.39 as=26.39 pd=182.6 ps=182.6
xload_vwl2      0    vdd      vwl  vdd  sky130_fd_pr__pfet_01v8  w=91    l=0.15  ad=26.39 as=26.39 pd=182.6 ps=182.6
xload_vwl3      0    vdd      vwl  vdd  sky130_fd_pr__pfet_01v8  w=91    l=0.15  ad=26.39 as=26.39 pd=182.6 ps=182.6
xload_pre0_0_p  vdd  pre0_0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62
xload_pre0_0_n  vdd  pre0_0   vdd  0    sky130_fd_pr__nfet_01v8  w=18    l=0.15  ad=5.22 as=5.22 pd=36.58 ps=36.58
xload_pre0_1_p  vdd  pre0_1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62
xload_pre0_1_n  vdd  pre0_1   vdd  0    sky130_fd_pr__nfet_01v8  w=18    l=0.15  ad=5.22 as=5.22 pd=36.58 ps=36.58

* wire estimates of the macro's top level
cpre_b    pre_b     0  10f
cwren_b   wren_b    0  10f
cwrst_b   wrst_b    0  10f
colat     olat      0  15f
colat_b   olat_b    0  15f
clopen    lopen     0  20f
clopen_b  lopen_b   0  20f

* ------------------------------------------------------------------------------
* Row lines of rows 0 and 1, one segment a column
* ------------------------------------------------------------------------------

* row 0
rrwl0_0      rwl0       rwl0_0     {word_line_ohm}
rrwl0_1      rwl0_0     rwl0_1     {word_line_ohm}
rrwl0_2      rwl0_1     rwl0_2     {word_line_ohm}
rrwl0_3      rwl0_2     rwl0_3     {word_line_ohm}
rrwl0_4      rwl0_3     rwl0_4     {word_line_ohm}
rrwl0_5      rwl0_4     rwl0_5     {word_line_ohm}
rrwl0_6      rwl0_5     rwl0_6     {word_line_ohm}
rrwl0_7      rwl0_6     rwl0_7     {word_line_ohm}
rrwl0_8      rwl0_7     rwl0_8     {word_line_ohm}
rrwl0_9      rwl0_8     rwl0_9     {word_line_ohm}
rrwl0_10     rwl0_9     rwl0_10    {word_line_ohm}
rrwl0_11     rwl0_10    rwl0_11    {word_line_ohm}
rrwl0_12     rwl0_11    rwl0_12    {word_line_ohm}
rrwl0_13     rwl0_12    rwl0_13    {word_line_ohm}
rrwl0_14     rwl0_13    rwl0_14    {word_line_ohm}
rrwl0_15     rwl0_14    rwl0_15    {word_line_ohm}
crwl0_0      rwl0_0     0          {segment_cap}
crwl0_1      rwl0_1     0          {segment_cap}
crwl0_2      rwl0_2     0          {segment_cap}
crwl0_3      rwl0_3     0          {segment_cap}
crwl0_4      rwl0_4     0          {segment_cap}
crwl0_5      rwl0_5     0          {segment_cap}
crwl0_6      rwl0_6     0          {segment_cap}
crwl0_7      rwl0_7     0          {segment_cap}
crwl0_8      rwl0_8     0          {segment_cap}
crwl0_9      rwl0_9     0          {segment_cap}
crwl0_10     rwl0_10    0          {segment_cap}
crwl0_11     rwl0_11    0          {segment_cap}
crwl0_12     rwl0_12    0          {segment_cap}
crwl0_13     rwl0_13    0          {segment_cap}
crwl0_14     rwl0_14    0          {segment_cap}
rrfoot0_0    rfoot0     rfoot0_0   {foot_ohm}
rrfoot0_1    rfoot0_0   rfoot0_1   {foot_ohm}
rrfoot0_2    rfoot0_1   rfoot0_2   {foot_ohm}
rrfoot0_3    rfoot0_2   rfoot0_3   {foot_ohm}
rrfoot0_4    rfoot0_3   rfoot0_4   {foot_ohm}
rrfoot0_5    rfoot0_4   rfoot0_5   {foot_ohm}
rrfoot0_6    rfoot0_5   rfoot0_6   {foot_ohm}
rrfoot0_7    rfoot0_6   rfoot0_7   {foot_ohm}
rrfoot0_8    rfoot0_7   rfoot0_8   {foot_ohm}
rrfoot0_9    rfoot0_8   rfoot0_9   {foot_ohm}
rrfoot0_10   rfoot0_9   rfoot0_10  {foot_ohm}
rrfoot0_11   rfoot0_10  rfoot0_11  {foot_ohm}
rrfoot0_12   rfoot0_11  rfoot0_12  {foot_ohm}
rrfoot0_13   rfoot0_12  rfoot0_13  {foot_ohm}
rrfoot0_14   rfoot0_13  rfoot0_14  {foot_ohm}
rrfoot0_15   rfoot0_14  rfoot0_15  {foot_ohm}
crfoot0_0    rfoot0_0   0          {segment_cap}
crfoot0_1    rfoot0_1   0          {segment_cap}
crfoot0_2    rfoot0_2   0          {segment_cap}
crfoot0_3    rfoot0_3   0          {segment_cap}
crfoot0_4    rfoot0_4   0          {segment_cap}
crfoot0_5    rfoot0_5   0          {segment_cap}
crfoot0_6    rfoot0_6   0          {segment_cap}
crfoot0_7    rfoot0_7   0          {segment_cap}
crfoot0_8    rfoot0_8   0          {segment_cap}
crfoot0_9    rfoot0_9   0          {segment_cap}
crfoot0_10   rfoot0_10  0          {segment_cap}
crfoot0_11   rfoot0_11  0          {segment_cap}
crfoot0_12   rfoot0_12  0          {segment_cap}
crfoot0_13   rfoot0_13  0          {segment_cap}
crfoot0_14   rfoot0_14  0          {segment_cap}

* row 1
rrwl1_0      rwl1       rwl1_0     {word_line_ohm}
rrwl1_1      rwl1_0     rwl1_1     {word_line_ohm}
rrwl1_2      rwl1_1     rwl1_2     {word_line_ohm}
rrwl1_3      rwl1_2     rwl1_3     {word_line_ohm}
rrwl1_4      rwl1_3     rwl1_4     {word_line_ohm}
rrwl1_5      rwl1_4     rwl1_5     {word_line_ohm}
rrwl1_6      rwl1_5     rwl1_6     {word_line_ohm}
rrwl1_7      rwl1_6     rwl1_7     {word_line_ohm}
rrwl1_8      rwl1_7     rwl1_8     {word_line_ohm}
rrwl1_9      rwl1_8     rwl1_9     {word_line_ohm}
rrwl1_10     rwl1_9     rwl1_10    {word_line_ohm}
rrwl1_11     rwl1_10    rwl1_11    {word_line_ohm}
rrwl1_12     rwl1_11    rwl1_12    {word_line_ohm}
rrwl1_13     rwl1_12    rwl1_13    {word_line_ohm}
rrwl1_14     rwl1_13    rwl1_14    {word_line_ohm}
rrwl1_15     rwl1_14    rwl1_15    {word_line_ohm}
crwl1_0      rwl1_0     0          {segment_cap}
crwl1_1      rwl1_1     0          {segment_cap}
crwl1_2      rwl1_2     0          {segment_cap}
crwl1_3      rwl1_3     0          {segment_cap}
crwl1_4      rwl1_4     0          {segment_cap}
crwl1_5      rwl1_5     0          {segment_cap}
crwl1_6      rwl1_6     0          {segment_cap}
crwl1_7      rwl1_7     0          {segment_cap}
crwl1_8      rwl1_8     0          {segment_cap}
crwl1_9      rwl1_9     0          {segment_cap}
crwl1_10     rwl1_10    0          {segment_cap}
crwl1_11     rwl1_11    0          {segment_cap}
crwl1_12     rwl1_12    0          {segment_cap}
crwl1_13     rwl1_13    0          {segment_cap}
crwl1_14     rwl1_14    0          {segment_cap}
rrfoot1_0    rfoot1     rfoot1_0   {foot_ohm}
rrfoot1_1    rfoot1_0   rfoot1_1   {foot_ohm}
rrfoot1_2    rfoot1_1   rfoot1_2   {foot_ohm}
rrfoot1_3    rfoot1_2   rfoot1_3   {foot_ohm}
rrfoot1_4    rfoot1_3   rfoot1_4   {foot_ohm}
rrfoot1_5    rfoot1_4   rfoot1_5   {foot_ohm}
rrfoot1_6    rfoot1_5   rfoot1_6   {foot_ohm}
rrfoot1_7    rfoot1_6   rfoot1_7   {foot_ohm}
rrfoot1_8    rfoot1_7   rfoot1_8   {foot_ohm}
rrfoot1_9    rfoot1_8   rfoot1_9   {foot_ohm}
rrfoot1_10   rfoot1_9   rfoot1_10  {foot_ohm}
rrfoot1_11   rfoot1_10  rfoot1_11  {foot_ohm}
rrfoot1_12   rfoot1_11  rfoot1_12  {foot_ohm}
rrfoot1_13   rfoot1_12  rfoot1_13  {foot_ohm}
rrfoot1_14   rfoot1_13  rfoot1_14  {foot_ohm}
rrfoot1_15   rfoot1_14  rfoot1_15  {foot_ohm}
crfoot1_0    rfoot1_0   0          {segment_cap}
crfoot1_1    rfoot1_1   0          {segment_cap}
crfoot1_2    rfoot1_2   0          {segment_cap}
crfoot1_3    rfoot1_3   0          {segment_cap}
crfoot1_4    rfoot1_4   0          {segment_cap}
crfoot1_5    rfoot1_5   0          {segment_cap}
crfoot1_6    rfoot1_6   0          {segment_cap}
crfoot1_7    rfoot1_7   0          {segment_cap}
crfoot1_8    rfoot1_8   0          {segment_cap}
crfoot1_9    rfoot1_9   0          {segment_cap}
crfoot1_10   rfoot1_10  0          {segment_cap}
crfoot1_11   rfoot1_11  0          {segment_cap}
crfoot1_12   rfoot1_12  0          {segment_cap}
crfoot1_13   rfoot1_13  0          {segment_cap}
crfoot1_14   rfoot1_14  0          {segment_cap}

* ------------------------------------------------------------------------------
* Replica line
* ------------------------------------------------------------------------------
* The nearer columns' replica cells load REPL as in the macro, and the far
* end returns to control through the same wire estimate.
.subckt replica_gates REPL VSS
Xra      stub  REPL  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpg_q    stub  REPL  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpg_qb   stub  REPL  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends replica_gates

rrepl_0   repl     repl_0   {word_line_ohm}
rrepl_1   repl_0   repl_1   {word_line_ohm}
rrepl_2   repl_1   repl_2   {word_line_ohm}
rrepl_3   repl_2   repl_3   {word_line_ohm}
rrepl_4   repl_3   repl_4   {word_line_ohm}
rrepl_5   repl_4   repl_5   {word_line_ohm}
rrepl_6   repl_5   repl_6   {word_line_ohm}
rrepl_7   repl_6   repl_7   {word_line_ohm}
rrepl_8   repl_7   repl_8   {word_line_ohm}
rrepl_9   repl_8   repl_9   {word_line_ohm}
rrepl_10  repl_9   repl_10  {word_line_ohm}
rrepl_11  repl_10  repl_11  {word_line_ohm}
rrepl_12  repl_11  repl_12  {word_line_ohm}
rrepl_13  repl_12  repl_13  {word_line_ohm}
rrepl_14  repl_13  repl_14  {word_line_ohm}
rrepl_15  repl_14  repl_15  {word_line_ohm}

xreplica0   repl_0   0  replica_gates
xreplica1   repl_1   0  replica_gates
xreplica2   repl_2   0  replica_gates
xreplica3   repl_3   0  replica_gates
xreplica4   repl_4   0  replica_gates
xreplica5   repl_5   0  replica_gates
xreplica6   repl_6   0  replica_gates
xreplica7   repl_7   0  replica_gates
xreplica8   repl_8   0  replica_gates
xreplica9   repl_9   0  replica_gates
xreplica10  repl_10  0  replica_gates
xreplica11  repl_11  0  replica_gates
xreplica12  repl_12  0  replica_gates
xreplica13  repl_13  0  replica_gates
xreplica14  repl_14  0  replica_gates

crepl_0     repl_0   0  {segment_cap}
crepl_1     repl_1   0  {segment_cap}
crepl_2     repl_2   0  {segment_cap}
crepl_3     repl_3   0  {segment_cap}
crepl_4     repl_4   0  {segment_cap}
crepl_5     repl_5   0  {segment_cap}
crepl_6     repl_6   0  {segment_cap}
crepl_7     repl_7   0  {segment_cap}
crepl_8     repl_8   0  {segment_cap}
crepl_9     repl_9   0  {segment_cap}
crepl_10    repl_10  0  {segment_cap}
crepl_11    repl_11  0  {segment_cap}
crepl_12    repl_12  0  {segment_cap}
crepl_13    repl_13  0  {segment_cap}
crepl_14    repl_14  0  {segment_cap}

rrepl_return  repl_15     repl_sense  {repl_return_ohm}
crepl_return  repl_sense  0           15f

* ------------------------------------------------------------------------------
* Far column, its output latch and Q load
* ------------------------------------------------------------------------------
.include $ROOT/netlist/column.spice

xcolumn   wwl0 wwl1 wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+         wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+         rwl0_15 rwl1_15 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+         rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+         rfoot0_15 rfoot1_15 rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle
+         rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle
+         repl_15 pre_b wren_b wrst_b low_src so vdd 0  column
cso       so        0  3f
xlatch_q  so olat olat_b q  vdd 0  latch
cq        q         0  20f

* ------------------------------------------------------------------------------
* Read stacks of the 15 nearer columns
* ------------------------------------------------------------------------------
* Each bitline carries its two cells, precharge and sense inverter. The drains
* of its other 14 cells (about 5 fF) and the bitline wire (about 23 fF in the
* column's extraction) are lumped. Write bitlines sit at VDD as under the
* restore of a read.

xnear0_0  vdd vdd rbl_near0 wwl0 rwl0_0 rfoot0_0 vdd 0  bitcell
xnear0_1  vdd vdd rbl_near0 wwl1 rwl1_0 rfoot1_0 vdd 0  bitcell
xnear0_pre  rbl_near0 pre_b vdd 0  precharge
xnear0_sense  rbl_near0 so_near0 vdd 0  sense
xnear0_q  so_near0 olat olat_b q_near0 vdd 0  latch
cnear0_rbl  rbl_near0 0  28f
cnear0_so   so_near0  0  3f
cnear0_q    q_near0   0  20f

xnear1_0  vdd vdd rbl_near1 wwl0 rwl0_1 rfoot0_1 vdd 0  bitcell
xnear1_1  vdd vdd rbl_near1 wwl1 rwl1_1 rfoot1_1 vdd 0  bitcell
xnear1_pre  rbl_near1 pre_b vdd 0  precharge
xnear1_sense  rbl_near1 so_near1 vdd 0  sense
xnear1_q  so_near1 olat olat_b q_near1 vdd 0  latch
cnear1_rbl  rbl_near1 0  28f
cnear1_so   so_near1  0  3f
cnear1_q    q_near1   0  20f

xnear2_0  vdd vdd rbl_near2 wwl0 rwl0_2 rfoot0_2 vdd 0  bitcell
xnear2_1  vdd vdd rbl_near2 wwl1 rwl1_2 rfoot1_2 vdd 0  bitcell
xnear2_pre  rbl_near2 pre_b vdd 0  precharge
xnear2_sense  rbl_near2 so_near2 vdd 0  sense
xnear2_q  so_near2 olat olat_b q_near2 vdd 0  latch
cnear2_rbl  rbl_near2 0  28f
cnear2_so   so_near2  0  3f
cnear2_q    q_near2   0  20f

xnear3_0  vdd vdd rbl_near3 wwl0 rwl0_3 rfoot0_3 vdd 0  bitcell
xnear3_1  vdd vdd rbl_near3 wwl1 rwl1_3 rfoot1_3 vdd 0  bitcell
xnear3_pre  rbl_near3 pre_b vdd 0  precharge
xnear3_sense  rbl_near3 so_near3 vdd 0  sense
xnear3_q  so_near3 olat olat_b q_near3 vdd 0  latch
cnear3_rbl  rbl_near3 0  28f
cnear3_so   so_near3  0  3f
cnear3_q    q_near3   0  20f

xnear4_0  vdd vdd rbl_near4 wwl0 rwl0_4 rfoot0_4 vdd 0  bitcell
xnear4_1  vdd vdd rbl_near4 wwl1 rwl1_4 rfoot1_4 vdd 0  bitcell
xnear4_pre  rbl_near4 pre_b vdd 0  precharge
xnear4_sense  rbl_near4 so_near4 vdd 0  sense
xnear4_q  so_near4 olat olat_b q_near4 vdd 0  latch
cnear4_rbl  rbl_near4 0  28f
cnear4_so   so_near4  0  3f
cnear4_q    q_near4   0  20f

xnear5_0  vdd vdd rbl_near5 wwl0 rwl0_5 rfoot0_5 vdd 0  bitcell
xnear5_1  vdd vdd rbl_near5 wwl1 rwl1_5 rfoot1_5 vdd 0  bitcell
xnear5_pre  rbl_near5 pre_b vdd 0  precharge
xnear5_sense  rbl_near5 so_near5 vdd 0  sense
xnear5_q  so_near5 olat olat_b q_near5 vdd 0  latch
cnear5_rbl  rbl_near5 0  28f
cnear5_so   so_near5  0  3f
cnear5_q    q_near5   0  20f

xnear6_0  vdd vdd rbl_near6 wwl0 rwl0_6 rfoot0_6 vdd 0  bitcell
xnear6_1  vdd vdd rbl_near6 wwl1 rwl1_6 rfoot1_6 vdd 0  bitcell
xnear6_pre  rbl_near6 pre_b vdd 0  precharge
xnear6_sense  rbl_near6 so_near6 vdd 0  sense
xnear6_q  so_near6 olat olat_b q_near6 vdd 0  latch
cnear6_rbl  rbl_near6 0  28f
cnear6_so   so_near6  0  3f
cnear6_q    q_near6   0  20f

xnear7_0  vdd vdd rbl_near7 wwl0 rwl0_7 rfoot0_7 vdd 0  bitcell
xnear7_1  vdd vdd rbl_near7 wwl1 rwl1_7 rfoot1_7 vdd 0  bitcell
xnear7_pre  rbl_near7 pre_b vdd 0  precharge
xnear7_sense  rbl_near7 so_near7 vdd 0  sense
xnear7_q  so_near7 olat olat_b q_near7 vdd 0  latch
cnear7_rbl  rbl_near7 0  28f
cnear7_so   so_near7  0  3f
cnear7_q    q_near7   0  20f

xnear8_0  vdd vdd rbl_near8 wwl0 rwl0_8 rfoot0_8 vdd 0  bitcell
xnear8_1  vdd vdd rbl_near8 wwl1 rwl1_8 rfoot1_8 vdd 0  bitcell
xnear8_pre  rbl_near8 pre_b vdd 0  precharge
xnear8_sense  rbl_near8 so_near8 vdd 0  sense
xnear8_q  so_near8 olat olat_b q_near8 vdd 0  latch
cnear8_rbl  rbl_near8 0  28f
cnear8_so   so_near8  0  3f
cnear8_q    q_near8   0  20f

xnear9_0  vdd vdd rbl_near9 wwl0 rwl0_9 rfoot0_9 vdd 0  bitcell
xnear9_1  vdd vdd rbl_near9 wwl1 rwl1_9 rfoot1_9 vdd 0  bitcell
xnear9_pre  rbl_near9 pre_b vdd 0  precharge
xnear9_sense  rbl_near9 so_near9 vdd 0  sense
xnear9_q  so_near9 olat olat_b q_near9 vdd 0  latch
cnear9_rbl  rbl_near9 0  28f
cnear9_so   so_near9  0  3f
cnear9_q    q_near9   0  20f

xnear10_0  vdd vdd rbl_near10 wwl0 rwl0_10 rfoot0_10 vdd 0  bitcell
xnear10_1  vdd vdd rbl_near10 wwl1 rwl1_10 rfoot1_10 vdd 0  bitcell
xnear10_pre  rbl_near10 pre_b vdd 0  precharge
xnear10_sense  rbl_near10 so_near10 vdd 0  sense
xnear10_q  so_near10 olat olat_b q_near10 vdd 0  latch
cnear10_rbl  rbl_near10 0  28f
cnear10_so   so_near10  0  3f
cnear10_q    q_near10   0  20f

xnear11_0  vdd vdd rbl_near11 wwl0 rwl0_11 rfoot0_11 vdd 0  bitcell
xnear11_1  vdd vdd rbl_near11 wwl1 rwl1_11 rfoot1_11 vdd 0  bitcell
xnear11_pre  rbl_near11 pre_b vdd 0  precharge
xnear11_sense  rbl_near11 so_near11 vdd 0  sense
xnear11_q  so_near11 olat olat_b q_near11 vdd 0  latch
cnear11_rbl  rbl_near11 0  28f
cnear11_so   so_near11  0  3f
cnear11_q    q_near11   0  20f

xnear12_0  vdd vdd rbl_near12 wwl0 rwl0_12 rfoot0_12 vdd 0  bitcell
xnear12_1  vdd vdd rbl_near12 wwl1 rwl1_12 rfoot1_12 vdd 0  bitcell
xnear12_pre  rbl_near12 pre_b vdd 0  precharge
xnear12_sense  rbl_near12 so_near12 vdd 0  sense
xnear12_q  so_near12 olat olat_b q_near12 vdd 0  latch
cnear12_rbl  rbl_near12 0  28f
cnear12_so   so_near12  0  3f
cnear12_q    q_near12   0  20f

xnear13_0  vdd vdd rbl_near13 wwl0 rwl0_13 rfoot0_13 vdd 0  bitcell
xnear13_1  vdd vdd rbl_near13 wwl1 rwl1_13 rfoot1_13 vdd 0  bitcell
xnear13_pre  rbl_near13 pre_b vdd 0  precharge
xnear13_sense  rbl_near13 so_near13 vdd 0  sense
xnear13_q  so_near13 olat olat_b q_near13 vdd 0  latch
cnear13_rbl  rbl_near13 0  28f
cnear13_so   so_near13  0  3f
cnear13_q    q_near13   0  20f

xnear14_0  vdd vdd rbl_near14 wwl0 rwl0_14 rfoot0_14 vdd 0  bitcell
xnear14_1  vdd vdd rbl_near14 wwl1 rwl1_14 rfoot1_14 vdd 0  bitcell
xnear14_pre  rbl_near14 pre_b vdd 0  precharge
xnear14_sense  rbl_near14 so_near14 vdd 0  sense
xnear14_q  so_near14 olat olat_b q_near14 vdd 0  latch
cnear14_rbl  rbl_near14 0  28f
cnear14_so   so_near14  0  3f
cnear14_q    q_near14   0  20f

* ------------------------------------------------------------------------------
* Static trip, a copy of the sense cell with an output latch as load
* ------------------------------------------------------------------------------
* 40 mV/ns against an inverter delay under 0.1 ns leaves the trip within 4 mV.
vramp     rbl_ramp  0  pwl(0 {vdd} 47n 0)
xramp     rbl_ramp  so_ramp  vdd 0  sense
xramp_q   so_ramp   vdd 0  q_ramp  vdd 0  latch

* ------------------------------------------------------------------------------
* Stored data
* ------------------------------------------------------------------------------
* The far column's row 0 holds 0 and the rest 1, and every nearer cell holds 1.
* Q starts low, as after a read of 0.
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0
.ic v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd}
.ic v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd}
.ic v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd}
.ic v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd}
.ic v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd}
.ic v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd}
.ic v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd}
.ic v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd}
.ic v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd}
.ic v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd}
.ic v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}
.ic v(xnear0_0.q)=0 v(xnear0_0.qb)={vdd} v(xnear0_1.q)=0 v(xnear0_1.qb)={vdd}
.ic v(xnear1_0.q)=0 v(xnear1_0.qb)={vdd} v(xnear1_1.q)=0 v(xnear1_1.qb)={vdd}
.ic v(xnear2_0.q)=0 v(xnear2_0.qb)={vdd} v(xnear2_1.q)=0 v(xnear2_1.qb)={vdd}
.ic v(xnear3_0.q)=0 v(xnear3_0.qb)={vdd} v(xnear3_1.q)=0 v(xnear3_1.qb)={vdd}
.ic v(xnear4_0.q)=0 v(xnear4_0.qb)={vdd} v(xnear4_1.q)=0 v(xnear4_1.qb)={vdd}
.ic v(xnear5_0.q)=0 v(xnear5_0.qb)={vdd} v(xnear5_1.q)=0 v(xnear5_1.qb)={vdd}
.ic v(xnear6_0.q)=0 v(xnear6_0.qb)={vdd} v(xnear6_1.q)=0 v(xnear6_1.qb)={vdd}
.ic v(xnear7_0.q)=0 v(xnear7_0.qb)={vdd} v(xnear7_1.q)=0 v(xnear7_1.qb)={vdd}
.ic v(xnear8_0.q)=0 v(xnear8_0.qb)={vdd} v(xnear8_1.q)=0 v(xnear8_1.qb)={vdd}
.ic v(xnear9_0.q)=0 v(xnear9_0.qb)={vdd} v(xnear9_1.q)=0 v(xnear9_1.qb)={vdd}
.ic v(xnear10_0.q)=0 v(xnear10_0.qb)={vdd} v(xnear10_1.q)=0 v(xnear10_1.qb)={vdd}
.ic v(xnear11_0.q)=0 v(xnear11_0.qb)={vdd} v(xnear11_1.q)=0 v(xnear11_1.qb)={vdd}
.ic v(xnear12_0.q)=0 v(xnear12_0.qb)={vdd} v(xnear12_1.q)=0 v(xnear12_1.qb)={vdd}
.ic v(xnear13_0.q)=0 v(xnear13_0.qb)={vdd} v(xnear13_1.q)=0 v(xnear13_1.qb)={vdd}
.ic v(xnear14_0.q)=0 v(xnear14_0.qb)={vdd} v(xnear14_1.q)=0 v(xnear14_1.qb)={vdd}
.ic v(q)=0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Only a 1 ns cap, so the step grows between edges. Crossings read off the
* wider steps move the timing figures by a few ps.
.options klu
.tran 20p 47n 0 1n

.control
set num_threads=1
save clk vdd q so olat xcolumn.rbl rbl_ramp so_ramp
save xcolumn.xcell0.q xcolumn.xcell0.qb
save xcolumn.xcell1.q xcolumn.xcell1.qb
save xcolumn.xcell2.q xcolumn.xcell2.qb
save xcolumn.xcell3.q xcolumn.xcell3.qb
save xcolumn.xcell4.q xcolumn.xcell4.qb
save xcolumn.xcell5.q xcolumn.xcell5.qb
save xcolumn.xcell6.q xcolumn.xcell6.qb
save xcolumn.xcell7.q xcolumn.xcell7.qb
save xcolumn.xcell8.q xcolumn.xcell8.qb
save xcolumn.xcell9.q xcolumn.xcell9.qb
save xcolumn.xcell10.q xcolumn.xcell10.qb
save xcolumn.xcell11.q xcolumn.xcell11.qb
save xcolumn.xcell12.q xcolumn.xcell12.qb
save xcolumn.xcell13.q xcolumn.xcell13.qb
save xcolumn.xcell14.q xcolumn.xcell14.qb
save xcolumn.xcell15.q xcolumn.xcell15.qb
let bit = 0
while bit lt 15
  save xnear{$&bit}_0.qb xnear{$&bit}_1.qb
  let bit = bit + 1
end
run

* storage nodes of the far column under names that loops can build
* Every probe into the column is written out, so that it still names the
* node once the extracted column flattens the cell level.
let cell0_q = v(xcolumn.xcell0.q)
let cell0_qb = v(xcolumn.xcell0.qb)
let cell1_q = v(xcolumn.xcell1.q)
let cell1_qb = v(xcolumn.xcell1.qb)
let cell2_q = v(xcolumn.xcell2.q)
let cell2_qb = v(xcolumn.xcell2.qb)
let cell3_q = v(xcolumn.xcell3.q)
let cell3_qb = v(xcolumn.xcell3.qb)
let cell4_q = v(xcolumn.xcell4.q)
let cell4_qb = v(xcolumn.xcell4.qb)
let cell5_q = v(xcolumn.xcell5.q)
let cell5_qb = v(xcolumn.xcell5.qb)
let cell6_q = v(xcolumn.xcell6.q)
let cell6_qb = v(xcolumn.xcell6.qb)
let cell7_q = v(xcolumn.xcell7.q)
let cell7_qb = v(xcolumn.xcell7.qb)
let cell8_q = v(xcolumn.xcell8.q)
let cell8_qb = v(xcolumn.xcell8.qb)
let cell9_q = v(xcolumn.xcell9.q)
let cell9_qb = v(xcolumn.xcell9.qb)
let cell10_q = v(xcolumn.xcell10.q)
let cell10_qb = v(xcolumn.xcell10.qb)
let cell11_q = v(xcolumn.xcell11.q)
let cell11_qb = v(xcolumn.xcell11.qb)
let cell12_q = v(xcolumn.xcell12.q)
let cell12_qb = v(xcolumn.xcell12.qb)
let cell13_q = v(xcolumn.xcell13.q)
let cell13_qb = v(xcolumn.xcell13.qb)
let cell14_q = v(xcolumn.xcell14.q)
let cell14_qb = v(xcolumn.xcell14.qb)
let cell15_q = v(xcolumn.xcell15.q)
let cell15_qb = v(xcolumn.xcell15.qb)

let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------
* A failed meas keeps its old value, so each is preset to a value that fails.
let t_long = 1
let t_close = 0
let t_one = 1
let t_zero = 1
meas tran t_long  when v(clk)=$&half rise=1 from=4n to=6n
meas tran t_close when v(olat)=$&half fall=1 from=25n to=29n
meas tran t_one   when v(clk)=$&half rise=1 from=29n to=31n
meas tran t_zero  when v(clk)=$&half rise=1 from=39n to=41n
let t_check = t_long - 0.5n
let t_one_check = t_one - 0.5n
let t_one_end = t_one + 5n
let t_zero_end = t_zero + 5n
let t_ramp = 0
meas tran t_ramp when v(so_ramp)=$&half rise=1
let trip_static = supply
meas tran trip_static find v(rbl_ramp) at=$&t_ramp

* ------------------------------------------------------------------------------
* Stored data at the rails before the measured edges
* ------------------------------------------------------------------------------
let wrong = 0
let q_target = 0
let qb_target = supply
meas tran q_target  find cell0_q  at=$&t_check
meas tran qb_target find cell0_qb at=$&t_check
let wrong = wrong + (q_target lt high) + (qb_target gt low)
let row = 1
while row lt 16
  let q_cell = supply
  let qb_cell = 0
  meas tran q_cell  find cell{$&row}_q  at=$&t_check
  meas tran qb_cell find cell{$&row}_qb at=$&t_check
  let wrong = wrong + (q_cell gt low) + (qb_cell lt high)
  let row = row + 1
end
let q_cell = supply
let qb_cell = 0
meas tran q_cell  find cell1_q  at=$&t_one_check
meas tran qb_cell find cell1_qb at=$&t_one_check
let wrong = wrong + (q_cell gt low) + (qb_cell lt high)
let bit = 0
while bit lt 15
  let qb_cell = 0
  meas tran qb_cell find v(xnear{$&bit}_0.qb) at=$&t_check
  let wrong = wrong + (qb_cell lt high)
  let qb_cell = 0
  meas tran qb_cell find v(xnear{$&bit}_1.qb) at=$&t_one_check
  let wrong = wrong + (qb_cell lt high)
  let bit = bit + 1
end

* ------------------------------------------------------------------------------
* Read access, Q up and Q down
* ------------------------------------------------------------------------------
let t_rise = t_one + 10n
let t_fall = t_zero + 10n
let v_one = 0
let v_zero = supply
meas tran t_rise when v(q)=$&half rise=1 from=$&t_one to=$&t_one_end
meas tran t_fall when v(q)=$&half fall=1 from=$&t_zero to=$&t_zero_end
meas tran v_one  find v(q) at=$&t_one_end
meas tran v_zero find v(q) at=$&t_zero_end
let late = t_rise - t_one
let late = late + (t_fall - t_zero - late) * (t_fall - t_zero gt late)
let slice_read_ns = late * 1e9
let q_settled = (v_one gt high) * (v_zero lt low)

* ------------------------------------------------------------------------------
* Bitline at the end of the 20 ns phase against the sense trip
* ------------------------------------------------------------------------------
let rbl_start = 0
let rbl_end = 0
let t_so = 1
let trip = supply
meas tran rbl_start find v(xcolumn.rbl) at=$&t_long
meas tran rbl_end   min  v(xcolumn.rbl) from=$&t_long to=$&t_close
meas tran t_so when v(so)=$&half rise=1 from=$&t_one to=$&t_one_end
meas tran trip find v(xcolumn.rbl) at=$&t_so
let trip = trip + (trip_static - trip) * (trip_static gt trip)
let slice_margin_mv = (rbl_end - trip) * 1e3
let slice_droop_mv = (rbl_start - rbl_end) * 1e3
let slice_trip_mv = trip * 1e3
let phase_ns = (t_close - t_long) * 1e9
print slice_droop_mv slice_trip_mv phase_ns q_settled

* figures only for a valid measurement
* The rows fail on a missing figure, so a run whose cells were off their
* rails, or whose Q did not settle, withholds them instead of passing them.
if wrong eq 0
  print slice_margin_mv
  if q_settled eq 1
    print slice_read_ns
  else
    echo readslice: slice_read_ns withheld, Q did not settle
  end
else
  echo readslice: slice_read_ns and slice_margin_mv withheld, a cell was off its rails
end
.endc
.end
