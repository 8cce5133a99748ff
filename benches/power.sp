jabram power, supply current at 50 MHz, alternating write and read
* ==============================================================================
* power.sp  macro supply current, complementary words
* ==============================================================================

vdd vdd 0 {vdd}
.model stimulus d_source(input_file="$ROOT/benches/power.vec")
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/pins.spice

* Every word is written with 0x0000 at 100 MHz first, so no cell starts from
* the metastable operating point. The 50 MHz part then writes 0xFFFF and
* 0x0000 into word 0 in turn, each write followed by a read of it, and the
* mean is taken over its last eight cycles (260 ns to 420 ns, falling edge to
* falling edge).
.tran 20p 425n 0 100p

.control
set num_threads=1
save vdd#branch vdd
run
let idd = -vdd#branch
meas tran mean avg idd from=260n to=420n
let idd_ma = mean * 1e3
print idd_ma
.endc
.end
