jabram write, clock to both storage nodes settled, 0 over 1 and 1 over 0
* ==============================================================================
* write.sp  write time of word 3, and its read-back
* ==============================================================================

vdd vdd 0 {vdd}

* The measures follow the clock period of the vectors.
.param period = 10
.csparam period_ns = {period}
.model stimulus d_source(input_file="$ROOT/benches/write.vec")
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/pins.spice

* Word 3 is written with 0x0000 and read, so every Q is driven low by the
* read path before the timed writes of 0xFFFF, 0x0000 and 0xFFFF in the third
* to fifth cycles (45, 55 and 65 ns at 100 MHz). After an idle cycle word 3
* is read, so Q shows whether the last write survived the restore.
.options klu
.tran 20p {(20 + 7.5 * period) * 1n} 0 50p

.control
set num_threads=1
* XSPICE devices make ngspice drop trtol to 1; this restores the default.
set xtrtol=7

* Cell paths start at the column instance, as signoff rewrites them only
* there once the column is extracted.
set cells = ( xcolumn0.xcell3.q xcolumn1.xcell3.q xcolumn2.xcell3.q xcolumn3.xcell3.q
+             xcolumn4.xcell3.q xcolumn5.xcell3.q xcolumn6.xcell3.q xcolumn7.xcell3.q
+             xcolumn8.xcell3.q xcolumn9.xcell3.q xcolumn10.xcell3.q xcolumn11.xcell3.q
+             xcolumn12.xcell3.q xcolumn13.xcell3.q xcolumn14.xcell3.q xcolumn15.xcell3.q )
save clk vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
foreach node $cells
  save xdut.$node xdut.{$node}b
end
let column = 0
while column lt 16
  save xdut.xcolumn{$&column}.wbl xdut.xcolumn{$&column}.wblb
  let column = column + 1
end
run
let vfull = v(vdd)[0]
let low = 0.1 * vfull
let high = 0.9 * vfull
let half = vfull / 2
let cycle = period_ns * 1n

* 0x0000 read before the timed writes
let zero_read = 0
let bit = 0
while bit lt 16
  let vq = vfull
  let before_writes = 20n + 2.5 * cycle - 1n
  meas tran vq find v(q$&bit) at=$&before_writes
  let zero_read = zero_read + (vq lt low)
  let bit = bit + 1
end

* settling of both nodes of every bit
* A cell starts within 10% of the opposite rails, checked 0.1 ns before the
* edge. Every crossing must follow the clock edge. A failed meas keeps its
* old value, so each is preset to fail both checks.
let worst = 0
let ready = 1
let ordered = 1
let write = 0
while write lt 3
  let edge = 20n + (2.5 + write) * cycle
  let before = edge - 0.1n
  let stop = edge + 0.5 * cycle
  let tclk = 1
  meas tran tclk when v(clk)=$&half rise=1 from=$&before to=$&stop
  foreach node $cells
    let q0v = 0.5 * vfull
    let qb0v = 0.5 * vfull
    meas tran q0v find v(xdut.$node) at=$&before
    meas tran qb0v find v(xdut.{$node}b) at=$&before
    let tq = 0
    let tqb = 0
    if write eq 1
      let ready = ready * (q0v lt low) * (qb0v gt high)
      meas tran tq when v(xdut.$node)=$&high cross=last from=$&edge to=$&stop
      meas tran tqb when v(xdut.{$node}b)=$&low cross=last from=$&edge to=$&stop
    else
      let ready = ready * (q0v gt high) * (qb0v lt low)
      meas tran tq when v(xdut.$node)=$&low cross=last from=$&edge to=$&stop
      meas tran tqb when v(xdut.{$node}b)=$&high cross=last from=$&edge to=$&stop
    end
    let ordered = ordered * (tq gt tclk) * (tqb gt tclk)
    let late = tq - tclk
    let worst = worst + (late - worst) * (late gt worst)
    let late = tqb - tclk
    let worst = worst + (late - worst) * (late gt worst)
  end
  let write = write + 1
end
let cells_ready = ready
let write_ns = 99
if ready * ordered
  let write_ns = worst * 1e9
end

* undriven write bitline
* A write of 1 pulls WBL low and leaves WBLB floating with its restore off,
* a write of 0 the other way round. Its lowest level over the high phase of
* the three timed writes is taken at every column.
let floating = vfull
let write = 0
while write lt 3
  let edge = 20n + (2.5 + write) * cycle
  let stop = edge + 0.5 * cycle
  let column = 0
  while column lt 16
    let level = 0
    if write eq 1
      meas tran level min v(xdut.xcolumn{$&column}.wbl) from=$&edge to=$&stop
    else
      meas tran level min v(xdut.xcolumn{$&column}.wblb) from=$&edge to=$&stop
    end
    let floating = floating + (level - floating) * (level lt floating)
    let column = column + 1
  end
  let write = write + 1
end
let floating_bitline_pct = 100 * floating / vfull

* read-back after the restore
let kept = 0
let bit = 0
while bit lt 16
  let vq = 0
  let after_read = 20n + 7.5 * cycle - 1n
  meas tran vq find v(q$&bit) at=$&after_read
  let kept = kept + (vq gt high)
  let bit = bit + 1
end
let zero_read_bits = zero_read
let readback_bits = kept
print cells_ready zero_read_bits floating_bitline_pct

if ready * ordered
  print write_ns
else
  echo write: write_ns withheld because a cell was not at its rails before an edge or a crossing did not follow the clock
end
if zero_read eq 16
  print readback_bits
else
  echo write: readback_bits withheld because Q did not read 0x0000 before the timed writes
end
.endc
.end
