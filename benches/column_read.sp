jabram column read, row 0 discharging the read bitline
* ==============================================================================
* column_read.sp  read delay of one column into its output latch
* ==============================================================================

* ------------------------------------------------------------------------------
* Bench supply and sources
* ------------------------------------------------------------------------------
vsupply   vdd       0  {vdd}
vlow      low_src   0  0
vhigh     high_src  0  {vdd}

* precharge and restore off at 2 ns, read word line from 2.5 ns to 5.5 ns
vpre      pre_src   0  pwl(0 0  2n 0  2.15n {vdd})
vrwl      rwl_src   0  pwl(0 0  2.5n 0  2.65n {vdd}  5.5n {vdd}  5.65n 0)
vfoot     foot_src  0  pwl(0 {vdd}  2.5n {vdd}  2.65n 0)

* ------------------------------------------------------------------------------
* Column inputs through 1 kohm
* ------------------------------------------------------------------------------
rpre      pre_src   pre_b    1k
rwrst     pre_src   wrst_b   1k
rwrenb    high_src  wren_b   1k
rdata     low_src   d        1k
rrepl     low_src   repl     1k
rrwl0     rwl_src   rwl0     1k
rfoot0    foot_src  rfoot0   1k
rwwl0     low_src   wwl0     1k
rwwl1     low_src   wwl1     1k
rwwl2     low_src   wwl2     1k
rwwl3     low_src   wwl3     1k
rwwl4     low_src   wwl4     1k
rwwl5     low_src   wwl5     1k
rwwl6     low_src   wwl6     1k
rwwl7     low_src   wwl7     1k
rwwl8     low_src   wwl8     1k
rwwl9     low_src   wwl9     1k
rwwl10    low_src   wwl10    1k
rwwl11    low_src   wwl11    1k
rwwl12    low_src   wwl12    1k
rwwl13    low_src   wwl13    1k
rwwl14    low_src   wwl14    1k
rwwl15    low_src   wwl15    1k
rrwl1     low_src   rwl1     1k
rrwl2     low_src   rwl2     1k
rrwl3     low_src   rwl3     1k
rrwl4     low_src   rwl4     1k
rrwl5     low_src   rwl5     1k
rrwl6     low_src   rwl6     1k
rrwl7     low_src   rwl7     1k
rrwl8     low_src   rwl8     1k
rrwl9     low_src   rwl9     1k
rrwl10    low_src   rwl10    1k
rrwl11    low_src   rwl11    1k
rrwl12    low_src   rwl12    1k
rrwl13    low_src   rwl13    1k
rrwl14    low_src   rwl14    1k
rrwl15    low_src   rwl15    1k
rfoot1    high_src  rfoot1   1k
rfoot2    high_src  rfoot2   1k
rfoot3    high_src  rfoot3   1k
rfoot4    high_src  rfoot4   1k
rfoot5    high_src  rfoot5   1k
rfoot6    high_src  rfoot6   1k
rfoot7    high_src  rfoot7   1k
rfoot8    high_src  rfoot8   1k
rfoot9    high_src  rfoot9   1k
rfoot10   high_src  rfoot10  1k
rfoot11   high_src  rfoot11  1k
rfoot12   high_src  rfoot12  1k
rfoot13   high_src  rfoot13  1k
rfoot14   high_src  rfoot14  1k
rfoot15   high_src  rfoot15  1k

* ------------------------------------------------------------------------------
* Column and its output latch
* ------------------------------------------------------------------------------
.include $ROOT/netlist/column.spice
.include $ROOT/cells/latch.spice

xcolumn
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rfoot0 rfoot1 rfoot2 rfoot3 rfoot4 rfoot5 rfoot6 rfoot7 rfoot8 rfoot9 rfoot10 rfoot11 rfoot12 rfoot13 rfoot14 rfoot15
+ repl pre_b wren_b wrst_b d so vdd 0  column

* latch open through the read, its pin loaded as on the macro
ren       high_src  en       1k
renb      low_src   en_b     1k
xlatch    so en en_b q vdd 0  latch
cq        q         0        20f

* row 0 holds QB high, so its read stack discharges RBL; the rows above alternate
.ic v(xcolumn.xcell0.q)=0        v(xcolumn.xcell0.qb)={vdd}
.ic v(xcolumn.xcell1.q)={vdd}    v(xcolumn.xcell1.qb)=0
.ic v(xcolumn.xcell2.q)=0        v(xcolumn.xcell2.qb)={vdd}
.ic v(xcolumn.xcell3.q)={vdd}    v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)=0        v(xcolumn.xcell4.qb)={vdd}
.ic v(xcolumn.xcell5.q)={vdd}    v(xcolumn.xcell5.qb)=0
.ic v(xcolumn.xcell6.q)=0        v(xcolumn.xcell6.qb)={vdd}
.ic v(xcolumn.xcell7.q)={vdd}    v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)=0        v(xcolumn.xcell8.qb)={vdd}
.ic v(xcolumn.xcell9.q)={vdd}    v(xcolumn.xcell9.qb)=0
.ic v(xcolumn.xcell10.q)=0       v(xcolumn.xcell10.qb)={vdd}
.ic v(xcolumn.xcell11.q)={vdd}   v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)=0       v(xcolumn.xcell12.qb)={vdd}
.ic v(xcolumn.xcell13.q)={vdd}   v(xcolumn.xcell13.qb)=0
.ic v(xcolumn.xcell14.q)=0       v(xcolumn.xcell14.qb)={vdd}
.ic v(xcolumn.xcell15.q)={vdd}   v(xcolumn.xcell15.qb)=0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.tran 10p 6n 0 50p

.control
set num_threads=1
save vdd rwl0 so q
run
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]

* A failed meas keeps its old value, so each is preset to a value that fails.
let t_read = 1
let so_before = v(vdd)[0]
let q_end = 0
meas tran t_read trig v(rwl0) val=$&half rise=1 targ v(so) val=$&half rise=1
meas tran so_before find v(so) at=2.5n
meas tran q_end find v(q) at=5.5n

* read_ns only when SO started low and the latch passed the read value
let read_ns = t_read * 1e9
let so_idle_mv = so_before * 1e3
print so_idle_mv
if (so_before lt half) & (q_end gt high)
  print read_ns
else
  echo column_read: read_ns withheld, SO not low before the read or Q not high at its end
end
.endc
.end
