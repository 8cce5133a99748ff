jabram power, supply current at 50 MHz, alternating write and read
* ==============================================================================
* power.sp  macro supply current, complementary words
* ==============================================================================

vdd vdd 0 {vdd}
.model stimulus d_source(input_file="$ROOT/benches/power.vec")
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/pins.spice

* Every word is written 0x0000 at 100 MHz first, so no cell starts from the
* metastable operating point. From 180 ns word 0 is written 0xFFFF and 0x0000
* in turn at 50 MHz, each write followed by a read of it. The first four
* cycles settle the pattern and the mean is taken over the next four (260 ns
* to 340 ns, falling edge to falling edge).
.options klu
.tran 20p 341n 0 100p

.control
set num_threads=1
* XSPICE devices make ngspice drop trtol to 1; this restores the default.
set xtrtol=7
save vdd#branch vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+    xdut.xcolumn0.xcell0.q xdut.xcolumn0.xcell0.qb xdut.xcolumn1.xcell1.q xdut.xcolumn1.xcell1.qb xdut.xcolumn2.xcell2.q xdut.xcolumn2.xcell2.qb xdut.xcolumn3.xcell3.q xdut.xcolumn3.xcell3.qb
+    xdut.xcolumn4.xcell4.q xdut.xcolumn4.xcell4.qb xdut.xcolumn5.xcell5.q xdut.xcolumn5.xcell5.qb xdut.xcolumn6.xcell6.q xdut.xcolumn6.xcell6.qb xdut.xcolumn7.xcell7.q xdut.xcolumn7.xcell7.qb
+    xdut.xcolumn8.xcell8.q xdut.xcolumn8.xcell8.qb xdut.xcolumn9.xcell9.q xdut.xcolumn9.xcell9.qb xdut.xcolumn10.xcell10.q xdut.xcolumn10.xcell10.qb xdut.xcolumn11.xcell11.q xdut.xcolumn11.xcell11.qb
+    xdut.xcolumn12.xcell12.q xdut.xcolumn12.xcell12.qb xdut.xcolumn13.xcell13.q xdut.xcolumn13.xcell13.qb xdut.xcolumn14.xcell14.q xdut.xcolumn14.xcell14.qb xdut.xcolumn15.xcell15.q xdut.xcolumn15.xcell15.qb
+    xdut.xcolumn0.xcell15.q xdut.xcolumn0.xcell15.qb xdut.xcolumn1.xcell14.q xdut.xcolumn1.xcell14.qb xdut.xcolumn2.xcell13.q xdut.xcolumn2.xcell13.qb xdut.xcolumn3.xcell12.q xdut.xcolumn3.xcell12.qb
+    xdut.xcolumn4.xcell11.q xdut.xcolumn4.xcell11.qb xdut.xcolumn5.xcell10.q xdut.xcolumn5.xcell10.qb xdut.xcolumn6.xcell9.q xdut.xcolumn6.xcell9.qb xdut.xcolumn7.xcell8.q xdut.xcolumn7.xcell8.qb
+    xdut.xcolumn8.xcell7.q xdut.xcolumn8.xcell7.qb xdut.xcolumn9.xcell6.q xdut.xcolumn9.xcell6.qb xdut.xcolumn10.xcell5.q xdut.xcolumn10.xcell5.qb xdut.xcolumn11.xcell4.q xdut.xcolumn11.xcell4.qb
+    xdut.xcolumn12.xcell3.q xdut.xcolumn12.xcell3.qb xdut.xcolumn13.xcell2.q xdut.xcolumn13.xcell2.qb xdut.xcolumn14.xcell1.q xdut.xcolumn14.xcell1.qb xdut.xcolumn15.xcell0.q xdut.xcolumn15.xcell0.qb
run
let idd = -vdd#branch
let vfull = v(vdd)[0]
let low = 0.1 * vfull
let high = 0.9 * vfull

* mean over whole cycles
let mean = -1
meas tran mean avg idd from=260n to=340n

* background at both ends of the window
* Word 0 holds 0x0000 again at 340 ns, so every checked cell holds 0 at both
* moments. A failed meas keeps its old value, so each is preset to fail.
let held = 1
foreach at 260n 340n
  let bit = 0
  while bit lt 16
    let row = 15 - bit
    let vq = vfull / 2
    let vqb = vfull / 2
    meas tran vq find v(xdut.xcolumn{$&bit}.xcell{$&bit}.q) at=$at
    meas tran vqb find v(xdut.xcolumn{$&bit}.xcell{$&bit}.qb) at=$at
    let held = held * (vq gt high) * (vqb lt low)
    let vq = vfull / 2
    let vqb = vfull / 2
    meas tran vq find v(xdut.xcolumn{$&bit}.xcell{$&row}.q) at=$at
    meas tran vqb find v(xdut.xcolumn{$&bit}.xcell{$&row}.qb) at=$at
    let held = held * (vq gt high) * (vqb lt low)
    let bit = bit + 1
  end
end

* both reads in the window, Q at the falling edge ending each
let reads = 0
let bit = 0
while bit lt 16
  let vone = 0
  let vzero = vfull
  meas tran vone find v(q$&bit) at=300n
  meas tran vzero find v(q$&bit) at=340n
  let reads = reads + (vone gt high) + (vzero lt low)
  let bit = bit + 1
end

* figures
let background_held = held
let read_bits = reads
print background_held read_bits

* idd_ma only for a valid measurement
* The row fails on a missing figure, so a run whose background or reads went
* wrong withholds the figure instead of passing it.
if (held eq 1) and (reads eq 32)
  let idd_ma = mean * 1e3
  print idd_ma
else
  echo power: idd_ma withheld, background not held or a read wrong
end
.endc
.end
