* leak.sp  read-bitline margin after a 20 ns read phase, 15 leaking neighbours
* ==============================================================================
* leak.sp  read-bitline margin of one column after a long read
* ==============================================================================
.include $ROOT/netlist/column.spice

* ------------------------------------------------------------------------------
* Supply and phase sources
* ------------------------------------------------------------------------------
* 25 MHz clock: precharge to 10 ns, read phase 10 ns to 30 ns, row 0 selected.
vsupply   vdd       0  {vdd}
vpre      pre_src   0  pwl(0 0  10n 0  10.15n {vdd}  31n {vdd}  31.15n 0)
vrwl      rwl_src   0  pwl(0 0  10.5n 0  10.65n {vdd}  30n {vdd}  30.15n 0)
vfoot     foot_src  0  pwl(0 {vdd}  10.6n {vdd}  10.75n 0  30.1n 0  30.25n {vdd})
vidle_lo  lo_src    0  0
vidle_hi  hi_src    0  {vdd}

* ------------------------------------------------------------------------------
* Column inputs, 1 kohm each
* ------------------------------------------------------------------------------
rpre      pre_src   pre_b    1k
rwrenb    hi_src    wren_b   1k
rwrstb    lo_src    wrst_b   1k
rdata     lo_src    d        1k
rwwl0     lo_src    wwl0     1k
rwwl1     lo_src    wwl1     1k
rwwl2     lo_src    wwl2     1k
rwwl3     lo_src    wwl3     1k
rwwl4     lo_src    wwl4     1k
rwwl5     lo_src    wwl5     1k
rwwl6     lo_src    wwl6     1k
rwwl7     lo_src    wwl7     1k
rwwl8     lo_src    wwl8     1k
rwwl9     lo_src    wwl9     1k
rwwl10    lo_src    wwl10    1k
rwwl11    lo_src    wwl11    1k
rwwl12    lo_src    wwl12    1k
rwwl13    lo_src    wwl13    1k
rwwl14    lo_src    wwl14    1k
rwwl15    lo_src    wwl15    1k
rrwl0     rwl_src   rwl0     1k
rrwl1     lo_src    rwl1     1k
rrwl2     lo_src    rwl2     1k
rrwl3     lo_src    rwl3     1k
rrwl4     lo_src    rwl4     1k
rrwl5     lo_src    rwl5     1k
rrwl6     lo_src    rwl6     1k
rrwl7     lo_src    rwl7     1k
rrwl8     lo_src    rwl8     1k
rrwl9     lo_src    rwl9     1k
rrwl10    lo_src    rwl10    1k
rrwl11    lo_src    rwl11    1k
rrwl12    lo_src    rwl12    1k
rrwl13    lo_src    rwl13    1k
rrwl14    lo_src    rwl14    1k
rrwl15    lo_src    rwl15    1k
rfoot0    foot_src  foot0    1k
rfoot1    hi_src    foot1     1k
rfoot2    hi_src    foot2     1k
rfoot3    hi_src    foot3     1k
rfoot4    hi_src    foot4     1k
rfoot5    hi_src    foot5     1k
rfoot6    hi_src    foot6     1k
rfoot7    hi_src    foot7     1k
rfoot8    hi_src    foot8     1k
rfoot9    hi_src    foot9     1k
rfoot10   hi_src    foot10    1k
rfoot11   hi_src    foot11    1k
rfoot12   hi_src    foot12    1k
rfoot13   hi_src    foot13    1k
rfoot14   hi_src    foot14    1k
rfoot15   hi_src    foot15    1k

* grounded-foot column, same phases
rpre_g    pre_src   pre_b_g  1k
rrwl0_g   rwl_src   rwl0_g   1k

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------
xleak
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ foot0 foot1 foot2 foot3 foot4 foot5 foot6 foot7 foot8 foot9 foot10 foot11 foot12 foot13 foot14 foot15
+ pre_b wren_b wrst_b d so vdd 0  column
xground
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0_g rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_b_g wren_b wrst_b d so_g vdd 0  column

* output latch input
cso       so        0  3f
cso_g     so_g      0  3f

* sense trip probe, open during the transient
vforce    force     0  0
rforce    force     xleak.rbl  1e12

* ------------------------------------------------------------------------------
* Stored data: row 0 holds 0, rows 1 to 15 hold 1
* ------------------------------------------------------------------------------
.ic v(xleak.xcell0.q)={vdd} v(xleak.xcell0.qb)=0
.ic v(xleak.xcell1.q)=0 v(xleak.xcell1.qb)={vdd}
.ic v(xleak.xcell2.q)=0 v(xleak.xcell2.qb)={vdd}
.ic v(xleak.xcell3.q)=0 v(xleak.xcell3.qb)={vdd}
.ic v(xleak.xcell4.q)=0 v(xleak.xcell4.qb)={vdd}
.ic v(xleak.xcell5.q)=0 v(xleak.xcell5.qb)={vdd}
.ic v(xleak.xcell6.q)=0 v(xleak.xcell6.qb)={vdd}
.ic v(xleak.xcell7.q)=0 v(xleak.xcell7.qb)={vdd}
.ic v(xleak.xcell8.q)=0 v(xleak.xcell8.qb)={vdd}
.ic v(xleak.xcell9.q)=0 v(xleak.xcell9.qb)={vdd}
.ic v(xleak.xcell10.q)=0 v(xleak.xcell10.qb)={vdd}
.ic v(xleak.xcell11.q)=0 v(xleak.xcell11.qb)={vdd}
.ic v(xleak.xcell12.q)=0 v(xleak.xcell12.qb)={vdd}
.ic v(xleak.xcell13.q)=0 v(xleak.xcell13.qb)={vdd}
.ic v(xleak.xcell14.q)=0 v(xleak.xcell14.qb)={vdd}
.ic v(xleak.xcell15.q)=0 v(xleak.xcell15.qb)={vdd}
.ic v(xground.xcell0.q)={vdd} v(xground.xcell0.qb)=0
.ic v(xground.xcell1.q)=0 v(xground.xcell1.qb)={vdd}
.ic v(xground.xcell2.q)=0 v(xground.xcell2.qb)={vdd}
.ic v(xground.xcell3.q)=0 v(xground.xcell3.qb)={vdd}
.ic v(xground.xcell4.q)=0 v(xground.xcell4.qb)={vdd}
.ic v(xground.xcell5.q)=0 v(xground.xcell5.qb)={vdd}
.ic v(xground.xcell6.q)=0 v(xground.xcell6.qb)={vdd}
.ic v(xground.xcell7.q)=0 v(xground.xcell7.qb)={vdd}
.ic v(xground.xcell8.q)=0 v(xground.xcell8.qb)={vdd}
.ic v(xground.xcell9.q)=0 v(xground.xcell9.qb)={vdd}
.ic v(xground.xcell10.q)=0 v(xground.xcell10.qb)={vdd}
.ic v(xground.xcell11.q)=0 v(xground.xcell11.qb)={vdd}
.ic v(xground.xcell12.q)=0 v(xground.xcell12.qb)={vdd}
.ic v(xground.xcell13.q)=0 v(xground.xcell13.qb)={vdd}
.ic v(xground.xcell14.q)=0 v(xground.xcell14.qb)={vdd}
.ic v(xground.xcell15.q)=0 v(xground.xcell15.qb)={vdd}

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------
.tran 10p 34n

.control
set num_threads=1
run
meas tran rbl_edge     find v(xleak.rbl)   at=10n
meas tran rbl_end      find v(xleak.rbl)   at=30n
meas tran rbl_edge_g   find v(xground.rbl) at=10n
meas tran rbl_end_g    find v(xground.rbl) at=30n
let supply = vecmax(v(vdd))

* every cell of both columns within 10% of its rails before the edge
let window = (time gt 9.5e-9) and (time lt 9.9e-9)
let outside = 10 * (1 - window)
let wrong = 0
foreach name xleak xground
  let high = vecmin(v({$name}.xcell0.q) + outside)
  let low = vecmax(v({$name}.xcell0.qb) - outside)
  if (high lt 0.9 * supply) or (low gt 0.1 * supply)
    let wrong = wrong + 1
  end
  foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let high = vecmin(v({$name}.xcell{$row}.qb) + outside)
    let low = vecmax(v({$name}.xcell{$row}.q) - outside)
    if (high lt 0.9 * supply) or (low gt 0.1 * supply)
      let wrong = wrong + 1
    end
  end
end
if wrong gt 0
  echo "Error: stored data not at the rails before the read edge"
end

* sense trip of the same instance, RBL forced through the probe
let half = supply / 2
set half_supply = $&half
alter rforce = 1m
dc vforce 0 $&supply 1m
meas dc trip find v(force) when v(so)=$half_supply

let margin_mv = (tran1.rbl_end - trip) * 1e3
let droop_mv = (tran1.rbl_edge - tran1.rbl_end) * 1e3
let droop_grounded_mv = (tran1.rbl_edge_g - tran1.rbl_end_g) * 1e3
let trip_mv = trip * 1e3
print margin_mv droop_mv droop_grounded_mv trip_mv
.endc
.end
