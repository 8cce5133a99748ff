jabram write, clock to both storage nodes settled, 0 over 1 and 1 over 0
* ==============================================================================
* write.sp  write time of word 3, and a write-port disturb check
* ==============================================================================

vdd vdd 0 {vdd}
.model stimulus d_source(input_file="$ROOT/benches/write.vec")
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/pins.spice

* Word 3 is written with 0xFFFF at 25 ns, 0x0000 at 35 ns and 0xFFFF at
* 45 ns, and the two later writes are timed. After an idle cycle word 3 is
* read at 65 ns, so Q shows whether the last write survived the restore.
.options klu
.tran 20p 85n 0 50p

.control
set num_threads=1
* XSPICE devices make ngspice drop trtol to 1; this restores the default.
set xtrtol=7
save clk vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+    xdut.xcolumn0.xcell3.q xdut.xcolumn0.xcell3.qb xdut.xcolumn1.xcell3.q xdut.xcolumn1.xcell3.qb xdut.xcolumn2.xcell3.q xdut.xcolumn2.xcell3.qb xdut.xcolumn3.xcell3.q xdut.xcolumn3.xcell3.qb
+    xdut.xcolumn4.xcell3.q xdut.xcolumn4.xcell3.qb xdut.xcolumn5.xcell3.q xdut.xcolumn5.xcell3.qb xdut.xcolumn6.xcell3.q xdut.xcolumn6.xcell3.qb xdut.xcolumn7.xcell3.q xdut.xcolumn7.xcell3.qb
+    xdut.xcolumn8.xcell3.q xdut.xcolumn8.xcell3.qb xdut.xcolumn9.xcell3.q xdut.xcolumn9.xcell3.qb xdut.xcolumn10.xcell3.q xdut.xcolumn10.xcell3.qb xdut.xcolumn11.xcell3.q xdut.xcolumn11.xcell3.qb
+    xdut.xcolumn12.xcell3.q xdut.xcolumn12.xcell3.qb xdut.xcolumn13.xcell3.q xdut.xcolumn13.xcell3.qb xdut.xcolumn14.xcell3.q xdut.xcolumn14.xcell3.qb xdut.xcolumn15.xcell3.q xdut.xcolumn15.xcell3.qb
run
let vfull = v(vdd)[0]
let low = 0.1 * vfull
let high = 0.9 * vfull
let half = vfull / 2

* settling of both nodes of every bit
* A cell starts within 10% of the opposite rails, checked 0.1 ns before the
* edge. A failed meas keeps its old value, so each is preset to fail.
let worst = 0
let ready = 1
let write = 0
while write lt 2
  let edge = 35n + 10n * write
  let before = edge - 0.1n
  let stop = edge + 5n
  let tclk = 1
  meas tran tclk when v(clk)=$&half rise=1 from=$&before to=$&stop
  let bit = 0
  while bit lt 16
    let q0v = 0.5 * vfull
    let qb0v = 0.5 * vfull
    meas tran q0v find v(xdut.xcolumn{$&bit}.xcell3.q) at=$&before
    meas tran qb0v find v(xdut.xcolumn{$&bit}.xcell3.qb) at=$&before
    let tq = 1
    let tqb = 1
    if write eq 0
      let ready = ready * (q0v lt low) * (qb0v gt high)
      meas tran tq when v(xdut.xcolumn{$&bit}.xcell3.q)=$&high cross=last from=$&edge to=$&stop
      meas tran tqb when v(xdut.xcolumn{$&bit}.xcell3.qb)=$&low cross=last from=$&edge to=$&stop
    else
      let ready = ready * (q0v gt high) * (qb0v lt low)
      meas tran tq when v(xdut.xcolumn{$&bit}.xcell3.q)=$&low cross=last from=$&edge to=$&stop
      meas tran tqb when v(xdut.xcolumn{$&bit}.xcell3.qb)=$&high cross=last from=$&edge to=$&stop
    end
    let late = tq - tclk
    let worst = worst + (late - worst) * (late gt worst)
    let late = tqb - tclk
    let worst = worst + (late - worst) * (late gt worst)
    let bit = bit + 1
  end
  let write = write + 1
end
let write_ns = worst * 1e9
let cells_ready = ready

* read-back after the restore
let kept = 0
let bit = 0
while bit lt 16
  let vq = 0
  meas tran vq find v(q$&bit) at=74n
  let kept = kept + (vq gt high)
  let bit = bit + 1
end
let readback_bits = kept
print write_ns cells_ready readback_bits
.endc
.end
