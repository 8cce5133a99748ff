jabram write margin through the real write path, kept after restore
* ==============================================================================
* wslice.sp  write margin of the far column through decoder and control
* ==============================================================================

* The search moves only VHEADER, the source of the word-line header, while
* the row cells, the replica driver and every other block run from VDD.

* ------------------------------------------------------------------------------
* Supplies and parameters
* ------------------------------------------------------------------------------
* With search = 0 only the full-supply trial of each direction runs.
.param    level        = {vdd}
.param    one          = 1
.param    search       = 1
.csparam  supply_level = {vdd}
.csparam  searched     = {search}

* row-line segments, as netlist/jabram.py computes them from the drawn column
.param    word_line_ohm   = 2.19
.param    repl_return_ohm = 35
.param    segment_cap     = 1.1f

vsupply   vdd        0  {vdd}
vheader   vwl_supply 0  {level}

* ------------------------------------------------------------------------------
* Inputs through their source impedances
* ------------------------------------------------------------------------------
vclk      clk_src    0  pwl(0 0  2n 0  2.15n {vdd}  7n {vdd}  7.15n 0)
vce       ce_src     0  pwl(0 0  0.5n 0  0.65n {vdd})
vwe       we_src     0  pwl(0 0  0.5n 0  0.65n {vdd})
vlow      low_src    0  0
vhigh     high_src   0  {vdd}
vdata     data_src   0  {vdd * one}

rclk      clk_src    clk        200
rce       ce_src     ce         1k
rwe       we_src     we         1k
rsel0     high_src   sel0       1k
rsel1     high_src   sel1       1k
ridle0    low_src    idle_sel0  1k
ridle1    low_src    idle_sel1  1k
rdata     data_src   dl         1k
cdl       dl         0          5f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.include $ROOT/netlist/column.spice

xcontrol clk ce we repl_sense rden wren wren_b pre_b wrst_b olat olat_b
+        lopen lopen_b vdd 0 control

* Gates of the columns and latches left out, one wide device a net
xload_wrenb_p   vdd  wren_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=30    l=0.15  ad=8.70  as=8.70  pd=60.6  ps=60.6
xload_wrenb_n   0    wren_b   0    0    sky130_fd_pr__nfet_01v8  w=12.6  l=0.15  ad=3.65  as=3.65  pd=25.8  ps=25.8
xload_wrst_p    vdd  wrst_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=30    l=0.15  ad=8.70  as=8.70  pd=60.6  ps=60.6
xload_pre_p     vdd  pre_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=15    l=0.15  ad=4.35  as=4.35  pd=30.6  ps=30.6
xload_olat_p    vdd  olat     vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.18  ad=1.95  as=1.95  pd=14.0  ps=14.0
xload_olat_n    0    olat     0    0    sky130_fd_pr__nfet_01v8  w=72     l=0.15  ad=20.88 as=20.88 pd=144.6 ps=144.6
xload_olatb_p   vdd  olat_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=32     l=0.18  ad=9.28 as=9.28 pd=64.6 ps=64.6
xload_olatb_n   0    olat_b   0    0    sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  ad=1.95  as=1.95  pd=14.0  ps=14.0
xload_lopen_p   vdd  lopen    vdd  vdd  sky130_fd_pr__pfet_01v8  w=9.24  l=0.18  ad=2.68  as=2.68  pd=19.1  ps=19.1
xload_lopen_n   0    lopen    0    0    sky130_fd_pr__nfet_01v8  w=99     l=0.15  ad=28.71 as=28.71 pd=198.6 ps=198.6
xload_lopenb_p  vdd  lopen_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=44     l=0.18  ad=12.76 as=12.76 pd=88.6 ps=88.6
xload_lopenb_n  0    lopen_b  0    0    sky130_fd_pr__nfet_01v8  w=9.24  l=0.15  ad=2.68  as=2.68  pd=19.1  ps=19.1

* wire as in the macro
cpre_b    pre_b    0  10f
cwren_b   wren_b   0  10f
cwrst_b   wrst_b   0  10f
colat     olat     0  15f
colat_b   olat_b   0  15f
clopen    lopen    0  20f
clopen_b  lopen_b  0  20f

* ------------------------------------------------------------------------------
* Word-line header, row 0 and the idle rows, replica driver
* ------------------------------------------------------------------------------
xheader   rden wren vwl vwl_supply  vdd 0  wl_header
xrow0     sel0 sel1  rden wren  wwl0 rwl0 rfoot0  vwl  vdd 0  row_cell

* One row cell stands for the 15 idle rows, each of its lines joined to
* those of rows 1 to 15 in the column.
xidle     idle_sel0 idle_sel1  rden wren  wwl_idle rwl_idle rfoot_idle  vwl  vdd 0  row_cell

xreplica  rden wren repl vwl  vdd 0  replica_driver

* gates and drivers of the other 14 rows
* Their 28 driver PMOS are off, with their sources on vwl. They take four
* devices, as the kit's models end at 100 um. The NMOS keep their channel at
* VDD, as an unselected row gate's stack sits charged.
xload_rden_p    vdd  rden     vdd  vdd  sky130_fd_pr__pfet_01v8  w=35    l=0.15  ad=10.15 as=10.15 pd=70.58 ps=70.58
xload_rden_n    vdd  rden     vdd  0    sky130_fd_pr__nfet_01v8  w=35    l=0.15  ad=10.15 as=10.15 pd=70.58 ps=70.58
xload_wren_p    vdd  wren     vdd  vdd  sky130_fd_pr__pfet_01v8  w=35    l=0.15  ad=10.15 as=10.15 pd=70.58 ps=70.58
xload_wren_n    vdd  wren     vdd  0    sky130_fd_pr__nfet_01v8  w=35    l=0.15  ad=10.15 as=10.15 pd=70.58 ps=70.58
xload_vwl0      0    vdd      vwl  vdd  sky130_fd_pr__pfet_01v8  w=98    l=0.15  ad=28.42 as=28.42 pd=196.6 ps=196.6
xload_vwl1      0    vdd      vwl  vdd  sky130_fd_pr__pfet_01v8  w=98    l=0.15  ad=28.42 as=28.42 pd=196.6 ps=196.6
xload_vwl2      0    vdd      vwl  vdd  sky130_fd_pr__pfet_01v8  w=98    l=0.15  ad=28.42 as=28.42 pd=196.6 ps=196.6
xload_vwl3      0    vdd      vwl  vdd  sky130_fd_pr__pfet_01v8  w=98    l=0.15  ad=28.42 as=28.42 pd=196.6 ps=196.6

* ------------------------------------------------------------------------------
* Word line 0 and replica line across 16 columns
* ------------------------------------------------------------------------------
rwwl0_0   wwl0     wwl0_0   {word_line_ohm}
rwwl0_1   wwl0_0   wwl0_1   {word_line_ohm}
rwwl0_2   wwl0_1   wwl0_2   {word_line_ohm}
rwwl0_3   wwl0_2   wwl0_3   {word_line_ohm}
rwwl0_4   wwl0_3   wwl0_4   {word_line_ohm}
rwwl0_5   wwl0_4   wwl0_5   {word_line_ohm}
rwwl0_6   wwl0_5   wwl0_6   {word_line_ohm}
rwwl0_7   wwl0_6   wwl0_7   {word_line_ohm}
rwwl0_8   wwl0_7   wwl0_8   {word_line_ohm}
rwwl0_9   wwl0_8   wwl0_9   {word_line_ohm}
rwwl0_10  wwl0_9   wwl0_10  {word_line_ohm}
rwwl0_11  wwl0_10  wwl0_11  {word_line_ohm}
rwwl0_12  wwl0_11  wwl0_12  {word_line_ohm}
rwwl0_13  wwl0_12  wwl0_13  {word_line_ohm}
rwwl0_14  wwl0_13  wwl0_14  {word_line_ohm}
rwwl0_15  wwl0_14  wwl0_15  {word_line_ohm}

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
rrepl_return  repl_15  repl_sense  {repl_return_ohm}
crepl_return  repl_sense  0  15f

* Columns 0 to 14 load the lines with their gates (both pass gates, and the
* three replica gates) and with the wire of their own segment from the
* column's extraction. Column 15 is the extracted column itself.
cwwl0_0   wwl0_0   0  {segment_cap}
cwwl0_1   wwl0_1   0  {segment_cap}
cwwl0_2   wwl0_2   0  {segment_cap}
cwwl0_3   wwl0_3   0  {segment_cap}
cwwl0_4   wwl0_4   0  {segment_cap}
cwwl0_5   wwl0_5   0  {segment_cap}
cwwl0_6   wwl0_6   0  {segment_cap}
cwwl0_7   wwl0_7   0  {segment_cap}
cwwl0_8   wwl0_8   0  {segment_cap}
cwwl0_9   wwl0_9   0  {segment_cap}
cwwl0_10  wwl0_10  0  {segment_cap}
cwwl0_11  wwl0_11  0  {segment_cap}
cwwl0_12  wwl0_12  0  {segment_cap}
cwwl0_13  wwl0_13  0  {segment_cap}
cwwl0_14  wwl0_14  0  {segment_cap}
crepl_0    repl_0    0  {segment_cap}
crepl_1    repl_1    0  {segment_cap}
crepl_2    repl_2    0  {segment_cap}
crepl_3    repl_3    0  {segment_cap}
crepl_4    repl_4    0  {segment_cap}
crepl_5    repl_5    0  {segment_cap}
crepl_6    repl_6    0  {segment_cap}
crepl_7    repl_7    0  {segment_cap}
crepl_8    repl_8    0  {segment_cap}
crepl_9    repl_9    0  {segment_cap}
crepl_10   repl_10   0  {segment_cap}
crepl_11   repl_11   0  {segment_cap}
crepl_12   repl_12   0  {segment_cap}
crepl_13   repl_13   0  {segment_cap}
crepl_14   repl_14   0  {segment_cap}
xpass0    0  wwl0_0   0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass1    0  wwl0_1   0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass2    0  wwl0_2   0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass3    0  wwl0_3   0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass4    0  wwl0_4   0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass5    0  wwl0_5   0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass6    0  wwl0_6   0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass7    0  wwl0_7   0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass8    0  wwl0_8   0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass9    0  wwl0_9   0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass10   0  wwl0_10  0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass11   0  wwl0_11  0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass12   0  wwl0_12  0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass13   0  wwl0_13  0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xpass14   0  wwl0_14  0  0  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58

xreplica0   0  repl_0   0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica1   0  repl_1   0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica2   0  repl_2   0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica3   0  repl_3   0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica4   0  repl_4   0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica5   0  repl_5   0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica6   0  repl_6   0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica7   0  repl_7   0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica8   0  repl_8   0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica9   0  repl_9   0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica10  0  repl_10  0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica11  0  repl_11  0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica12  0  repl_12  0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica13  0  repl_13  0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42
xreplica14  0  repl_14  0  0  sky130_fd_pr__nfet_01v8  w=1.42 l=0.15  ad=0.412 as=0.412 pd=3.42 ps=3.42

* ------------------------------------------------------------------------------
* Column 15
* ------------------------------------------------------------------------------
* The idle rows and the read port of row 0 reach it straight from their row cells.
xcolumn
+ wwl0_15 wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+ wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+ rwl0 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ rfoot0 rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle
+ rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle rfoot_idle
+ repl_15 pre_b wren_b wrst_b dl so vdd 0  column
cso       so  0  3f

* row 0 holds the complement of the data, the other rows alternate
.ic v(xcolumn.xcell0.q)={vdd * one}  v(xcolumn.xcell0.qb)={vdd * (1 - one)}
.ic v(xcolumn.xcell1.q)=0            v(xcolumn.xcell1.qb)={vdd}
.ic v(xcolumn.xcell2.q)={vdd}        v(xcolumn.xcell2.qb)=0
.ic v(xcolumn.xcell3.q)=0            v(xcolumn.xcell3.qb)={vdd}
.ic v(xcolumn.xcell4.q)={vdd}        v(xcolumn.xcell4.qb)=0
.ic v(xcolumn.xcell5.q)=0            v(xcolumn.xcell5.qb)={vdd}
.ic v(xcolumn.xcell6.q)={vdd}        v(xcolumn.xcell6.qb)=0
.ic v(xcolumn.xcell7.q)=0            v(xcolumn.xcell7.qb)={vdd}
.ic v(xcolumn.xcell8.q)={vdd}        v(xcolumn.xcell8.qb)=0
.ic v(xcolumn.xcell9.q)=0            v(xcolumn.xcell9.qb)={vdd}
.ic v(xcolumn.xcell10.q)={vdd}       v(xcolumn.xcell10.qb)=0
.ic v(xcolumn.xcell11.q)=0           v(xcolumn.xcell11.qb)={vdd}
.ic v(xcolumn.xcell12.q)={vdd}       v(xcolumn.xcell12.qb)=0
.ic v(xcolumn.xcell13.q)=0           v(xcolumn.xcell13.qb)={vdd}
.ic v(xcolumn.xcell14.q)={vdd}       v(xcolumn.xcell14.qb)=0
.ic v(xcolumn.xcell15.q)=0           v(xcolumn.xcell15.qb)={vdd}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Only a 1 ns cap, so the step grows between edges and the truncation-error
* control alone sets it on the edges.
.options klu
.tran 10p 11n 0 1n

.control
set num_threads=1
save vdd wwl0_15 wrst_b xcolumn.xcell0.q xcolumn.xcell0.qb

* search state, in the const plot before the first run
let supply = supply_level
let invalid = 0
let direction = 0
let written = 0
let trial = 0
let low = 0
let high = 0
let level = 0
let kept = 0
let write_one_mv = 0
let write_zero_mv = 0
let kept_after_restore = 1
let trials = 1 + 7 * searched

* The first trial is at full supply and gives the kept figure. The rest
* bisect the part of 0.4 to 1.1 VDD that it leaves.
while direction lt 2
  let written = 1 - direction
  alterparam one = $&written
  reset
  let low = 0.4 * supply
  let high = 1.1 * supply
  let trial = 0
  while trial lt trials
    if trial eq 0
      let level = supply
    else
      let level = (low + high) / 2
    end
    alter vheader = $&level
    run

    * cell at its rails just before the clock edge
    let q_before = 0.5 * supply
    let qb_before = 0.5 * supply
    meas tran q_before  find v(xcolumn.xcell0.q)  at=1.9n
    meas tran qb_before find v(xcolumn.xcell0.qb) at=1.9n
    if written eq 1
      let invalid = invalid + (q_before lt 0.9 * supply) + (qb_before gt 0.1 * supply)
    else
      let invalid = invalid + (qb_before lt 0.9 * supply) + (q_before gt 0.1 * supply)
    end

    * restore on and word line off at the check
    let wrst_end = supply
    let wwl_end = supply
    meas tran wrst_end find v(wrst_b)  at=10.9n
    meas tran wwl_end  find v(wwl0_15) at=10.9n
    let invalid = invalid + (wrst_end gt 0.1 * supply) + (wwl_end gt 0.1 * supply)

    * kept: new value at its rails after the restore
    let q_end = 0.5 * supply
    let qb_end = 0.5 * supply
    meas tran q_end  find v(xcolumn.xcell0.q)  at=10.9n
    meas tran qb_end find v(xcolumn.xcell0.qb) at=10.9n
    if written eq 1
      let kept = (q_end lt 0.1 * supply) * (qb_end gt 0.9 * supply)
    else
      let kept = (qb_end lt 0.1 * supply) * (q_end gt 0.9 * supply)
    end
    if trial eq 0
      let kept_after_restore = kept_after_restore * kept
    end
    if kept
      let high = level
    else
      let low = level
    end
    let trial = trial + 1
  end

  if written eq 1
    let write_one_mv = (supply - high) * 1e3
  else
    let write_zero_mv = (supply - high) * 1e3
  end
  let direction = direction + 1
end

let write_margin_mv = write_one_mv
if write_zero_mv lt write_one_mv
  let write_margin_mv = write_zero_mv
end
* figures only from valid trials
if invalid eq 0
  if trials gt 1
    print write_one_mv write_zero_mv write_margin_mv
  end
  print kept_after_restore
else
  echo wslice: figures withheld because the cell was off its rails before the clock or the restore was not done at the check
end
.endc
.end
