jabram standby, supply current with the clock stopped low and high
* ==============================================================================
* standby.sp  standby current after a supply ramp and a written background
* ==============================================================================

vdd vdd 0 pwl(0 0 10n {vdd})
.model stimulus d_source(input_file="$ROOT/benches/standby.vec")
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/pins.spice

* Background 0x0000 with Q at 0xFFFF, then background 0xFFFF with Q at
* 0x0000. After each, the clock stops low (last edge at 200 ns, 980 ns) and
* then high with CE low (last edge at 505 ns, 1285 ns). Each window starts
* 60 ns after the last edge and lasts 200 ns.
.tran 100p 1580n

.control
set num_threads=1
save vdd#branch vdd
run
let idd = -vdd#branch
let worst = 0
let spread = 0
foreach start 260n 565n 1040n 1345n
  let a = $start
  let b = a + 100n
  let c = a + 200n
  meas tran first avg idd from=$&a to=$&b
  meas tran second avg idd from=$&b to=$&c
  let mean = (first + second) / 2
  let halves = 100 * abs(first - second) / mean
  let worst = worst + (mean - worst) * (mean gt worst)
  let spread = spread + (halves - spread) * (halves gt spread)
  print mean halves
end
let idd_ua = worst * 1e6
let halves_pct = spread
print idd_ua halves_pct
.endc
.end
