jabram write margin, lowest word-line level that still writes, both directions
* ==============================================================================
* wmargin.sp  word-line write margin of one cell in its column
* ==============================================================================

* Row 0 of a column is written by the real write driver with a WWL pulse as
* long as the write phase at 100 MHz. The pulse level is found by bisection,
* once for 1 over 0 and once for 0 over 1, and the margin is VDD less the
* higher of the two levels. The search runs up to 1.5 VDD, so a cell that
* needs a boosted word line shows a negative margin.
*
* 256 cells a macro and at most 0.1% of macros failing allow a cell to fail
* with probability 1 - 0.999^(1/256) = 3.9e-6, which is 4.5 sigma one-sided.
* The worst of 40 samples lies only about 2.4 sigma below the mean, so the row
* must hold the mean less 4.5 sigma above zero.

* ------------------------------------------------------------------------------
* Bench supply and sources
* ------------------------------------------------------------------------------
.param    level        = {vdd}
.param    one          = 1
.csparam  supply_level = {vdd}

vsupply   vdd       0  {vdd}
vlow      low_src   0  0
vhigh     high_src  0  {vdd}

* restore off at the rising edge, driver and word line from their own branches
vwrst     wrst_src  0  pwl(0 0  2n 0  2.15n {vdd}  8.4n {vdd}  8.55n 0)
vwrenb    wrenb_src 0  pwl(0 {vdd}  2.4n {vdd}  2.55n 0  7.9n 0  8.05n {vdd})
vwwl      wwl_src   0  pwl(0 0  2.9n 0  3.05n {level}  7.4n {level}  7.55n 0)
vdata     data_src  0  {vdd * one}

* ------------------------------------------------------------------------------
* Column inputs through 1 kohm, word-line wire as in the array
* ------------------------------------------------------------------------------
rwrst     wrst_src  wrst_b   1k
rwrenb    wrenb_src wren_b   1k
rdata     data_src  d        1k
rpre      low_src   pre_b    1k
rwwl0     wwl_src   wwl0     1k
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
rrwl      low_src   rwl      1k
rfoot     high_src  foot     1k
cwwl0     wwl0      0        15f
cso       so        0        3f

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
.include $ROOT/netlist/column.spice

xcolumn
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ foot foot foot foot foot foot foot foot foot foot foot foot foot foot foot foot
+ pre_b wren_b wrst_b d so vdd 0  column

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
.tran 10p 11n 0 50p

.control
set num_threads=1
save vdd xcolumn.xcell0.q xcolumn.xcell0.qb

* Loop state lives in the const plot, so it is created before the first run.
* Each trial starts from the .ic state again, so a failed write in one trial
* leaves nothing behind for the next.
let supply = supply_level
let off_rails = 0
let direction = 0
let written = 0
let trial = 0
let low = 0
let high = 0
let level = 0
let swapped = 0
let write_one_mv = 0
let write_zero_mv = 0
while direction lt 2
  let written = 1 - direction
  alterparam one = $&written
  let low = 0
  let high = 1.5 * supply
  let trial = 0
  while trial lt 11
    let level = (low + high) / 2
    alterparam level = $&level
    reset
    run

    * cell at its rails just before the word line rises
    meas tran q_before  find v(xcolumn.xcell0.q)  at=2.8n
    meas tran qb_before find v(xcolumn.xcell0.qb) at=2.8n
    if written eq 1
      let off_rails = off_rails + (q_before lt 0.9 * supply) + (qb_before gt 0.1 * supply)
    else
      let off_rails = off_rails + (qb_before lt 0.9 * supply) + (q_before gt 0.1 * supply)
    end

    * written when the nodes have swapped 3 ns after the word line fell
    meas tran q_after  find v(xcolumn.xcell0.q)  at=10.5n
    meas tran qb_after find v(xcolumn.xcell0.qb) at=10.5n
    if written eq 1
      let swapped = qb_after gt q_after
    else
      let swapped = q_after gt qb_after
    end
    if swapped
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
print write_one_mv write_zero_mv

* write_margin_mv only for a valid measurement
* The row fails on a missing figure, so a run in which cell 0 was off its
* rails before the word line rose withholds the figure instead of passing it.
if off_rails eq 0
  print write_margin_mv
else
  echo wmargin: write_margin_mv withheld, cell 0 off its rails before the word line
end
.endc
.end
