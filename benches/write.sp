jabram write, clock to both storage nodes settled, 0 over 1 and 1 over 0
* ==============================================================================
* write.sp  write time of word 3, and a write-port disturb check
* ==============================================================================

vdd vdd 0 {vdd}
.model stimulus d_source(input_file="$ROOT/benches/write.vec")
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/pins.spice

* Word 3 is written with 0xFFFF at 25 ns, 0x0000 at 35 ns and 0xFFFF at
* 45 ns; the two later writes are timed. After an idle cycle, word 3 is read
* at 65 ns, so Q shows whether the last write survived the restore.
.tran 20p 85n 0 50p

.control
set num_threads=1
save clk vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+    CELLNODES
run
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let half = v(vdd)[0] / 2
.endc
.end
