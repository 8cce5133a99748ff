jabram qhold, Q held through a blocked write and a write
* ==============================================================================
* qhold.sp  output hold and CE blocking of a write
* ==============================================================================

vdd vdd 0 {vdd}
.model stimulus d_source(input_file="$ROOT/benches/qhold.vec")
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/pins.spice

* Word 3 (A) is written 0x5AA5 at 25 ns and word 12 (B) 0xA55A at 35 ns.
* B is read at 45 ns and A at 55 ns, so every Q moves to 0x5AA5. The cycle
* from 60 ns has CE low with WE high, address B and D at 0x5AA5, which a
* macro ignoring CE would write into B. Word 6 (C) is written 0xA55A at
* 75 ns while Q must hold, and B is read at 85 ns.
.options klu
.tran 20p 92n 0 50p

.control
set num_threads=1
* XSPICE devices make ngspice drop trtol to 1; this restores the default.
set xtrtol=7
save vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+    xdut.xcolumn0.xcell3.q xdut.xcolumn0.xcell3.qb xdut.xcolumn1.xcell3.q xdut.xcolumn1.xcell3.qb xdut.xcolumn2.xcell3.q xdut.xcolumn2.xcell3.qb xdut.xcolumn3.xcell3.q xdut.xcolumn3.xcell3.qb
+    xdut.xcolumn4.xcell3.q xdut.xcolumn4.xcell3.qb xdut.xcolumn5.xcell3.q xdut.xcolumn5.xcell3.qb xdut.xcolumn6.xcell3.q xdut.xcolumn6.xcell3.qb xdut.xcolumn7.xcell3.q xdut.xcolumn7.xcell3.qb
+    xdut.xcolumn8.xcell3.q xdut.xcolumn8.xcell3.qb xdut.xcolumn9.xcell3.q xdut.xcolumn9.xcell3.qb xdut.xcolumn10.xcell3.q xdut.xcolumn10.xcell3.qb xdut.xcolumn11.xcell3.q xdut.xcolumn11.xcell3.qb
+    xdut.xcolumn12.xcell3.q xdut.xcolumn12.xcell3.qb xdut.xcolumn13.xcell3.q xdut.xcolumn13.xcell3.qb xdut.xcolumn14.xcell3.q xdut.xcolumn14.xcell3.qb xdut.xcolumn15.xcell3.q xdut.xcolumn15.xcell3.qb
+    xdut.xcolumn0.xcell12.q xdut.xcolumn0.xcell12.qb xdut.xcolumn1.xcell12.q xdut.xcolumn1.xcell12.qb xdut.xcolumn2.xcell12.q xdut.xcolumn2.xcell12.qb xdut.xcolumn3.xcell12.q xdut.xcolumn3.xcell12.qb
+    xdut.xcolumn4.xcell12.q xdut.xcolumn4.xcell12.qb xdut.xcolumn5.xcell12.q xdut.xcolumn5.xcell12.qb xdut.xcolumn6.xcell12.q xdut.xcolumn6.xcell12.qb xdut.xcolumn7.xcell12.q xdut.xcolumn7.xcell12.qb
+    xdut.xcolumn8.xcell12.q xdut.xcolumn8.xcell12.qb xdut.xcolumn9.xcell12.q xdut.xcolumn9.xcell12.qb xdut.xcolumn10.xcell12.q xdut.xcolumn10.xcell12.qb xdut.xcolumn11.xcell12.q xdut.xcolumn11.xcell12.qb
+    xdut.xcolumn12.xcell12.q xdut.xcolumn12.xcell12.qb xdut.xcolumn13.xcell12.q xdut.xcolumn13.xcell12.qb xdut.xcolumn14.xcell12.q xdut.xcolumn14.xcell12.qb xdut.xcolumn15.xcell12.q xdut.xcolumn15.xcell12.qb
+    xdut.xcolumn0.xcell6.q xdut.xcolumn0.xcell6.qb xdut.xcolumn1.xcell6.q xdut.xcolumn1.xcell6.qb xdut.xcolumn2.xcell6.q xdut.xcolumn2.xcell6.qb xdut.xcolumn3.xcell6.q xdut.xcolumn3.xcell6.qb
+    xdut.xcolumn4.xcell6.q xdut.xcolumn4.xcell6.qb xdut.xcolumn5.xcell6.q xdut.xcolumn5.xcell6.qb xdut.xcolumn6.xcell6.q xdut.xcolumn6.xcell6.qb xdut.xcolumn7.xcell6.q xdut.xcolumn7.xcell6.qb
+    xdut.xcolumn8.xcell6.q xdut.xcolumn8.xcell6.qb xdut.xcolumn9.xcell6.q xdut.xcolumn9.xcell6.qb xdut.xcolumn10.xcell6.q xdut.xcolumn10.xcell6.qb xdut.xcolumn11.xcell6.q xdut.xcolumn11.xcell6.qb
+    xdut.xcolumn12.xcell6.q xdut.xcolumn12.xcell6.qb xdut.xcolumn13.xcell6.q xdut.xcolumn13.xcell6.qb xdut.xcolumn14.xcell6.q xdut.xcolumn14.xcell6.qb xdut.xcolumn15.xcell6.q xdut.xcolumn15.xcell6.qb
run
let vfull = v(vdd)[0]
let half = vfull / 2
let low = 0.1 * vfull
let high = 0.9 * vfull
let value = 23205

* per bit: cells, Q samples and Q margin
* A stored 1 sits as Q low and QB high. A failed meas keeps its old value,
* so each is preset to a value that fails.
let ready = 1
let kept_cells = 0
let read = 0
let held = 0
let kept = 0
let margin = vfull
let bit = 0
while bit lt 16
  let one = floor(value / 2^bit) - 2 * floor(value / 2^(bit + 1))

  * A before its read, B before the blocked write, C before the last read
  let vq = half
  let vqb = half
  meas tran vq find v(xdut.xcolumn{$&bit}.xcell3.q) at=54.9n
  meas tran vqb find v(xdut.xcolumn{$&bit}.xcell3.qb) at=54.9n
  let ready = ready * ((one * (vq lt low) * (vqb gt high)) + ((1 - one) * (vq gt high) * (vqb lt low)))
  let vq = half
  let vqb = half
  meas tran vq find v(xdut.xcolumn{$&bit}.xcell12.q) at=64.9n
  meas tran vqb find v(xdut.xcolumn{$&bit}.xcell12.qb) at=64.9n
  let ready = ready * ((one * (vq gt high) * (vqb lt low)) + ((1 - one) * (vq lt low) * (vqb gt high)))
  let vq = half
  let vqb = half
  meas tran vq find v(xdut.xcolumn{$&bit}.xcell6.q) at=84.9n
  meas tran vqb find v(xdut.xcolumn{$&bit}.xcell6.qb) at=84.9n
  let ready = ready * ((one * (vq gt high) * (vqb lt low)) + ((1 - one) * (vq lt low) * (vqb gt high)))

  * B after the blocked write and the write of C
  let vq = half
  let vqb = half
  meas tran vq find v(xdut.xcolumn{$&bit}.xcell12.q) at=84.9n
  meas tran vqb find v(xdut.xcolumn{$&bit}.xcell12.qb) at=84.9n
  let kept_cells = kept_cells + ((one * (vq gt high) * (vqb lt low)) + ((1 - one) * (vq lt low) * (vqb gt high)))

  * Q after the read of A, through the hold, after the read of B
  let vread = half
  let vidle = half
  let vwrite = half
  let vfinal = half
  meas tran vread find v(q$&bit) at=59.9n
  meas tran vidle find v(q$&bit) at=71n
  meas tran vwrite find v(q$&bit) at=84.9n
  meas tran vfinal find v(q$&bit) at=91n
  let read = read + (one * (vread gt half)) + ((1 - one) * (vread lt half))
  let kept = kept + (one * (vfinal lt half)) + ((1 - one) * (vfinal gt half))

  * Q from the end of the read of A to the next read, glitches included
  let qmin = 0
  let qmax = vfull
  meas tran qmin min v(q$&bit) from=60n to=85n
  meas tran qmax max v(q$&bit) from=60n to=85n
  let gap = (one * (qmin - half)) + ((1 - one) * (half - qmax))
  let margin = margin + (gap - margin) * (gap lt margin)
  let held = held + (gap gt 0) * ((one * (vidle gt high) * (vwrite gt high)) + ((1 - one) * (vidle lt low) * (vwrite lt low)))
  let bit = bit + 1
end

* figures
let cells_ready = ready
let read_bits = read
let q_held_bits = held
let word_kept_bits = kept
let cells_kept_bits = kept_cells
let q_margin_mv = margin * 1e3
print cells_ready read_bits q_held_bits word_kept_bits cells_kept_bits q_margin_mv
.endc
.end
