jabram read-bitline margin after a 20 ns read phase, 15 leaking neighbours
* ==============================================================================
* leak.sp  read-bitline margin to the sense trip, whole macro
* ==============================================================================

* Row 0 holds 0x0000 and rows 1 to 15 hold 0xFFFF, written by real cycles at
* the corner. Row 0 is read with a 20 ns phase, and RBL of every column is
* taken at its lowest between the rising edge and the close of the output
* latch. Row 1 is read next, and the trip of each sense inverter is RBL at the
* moment its output crosses VDD/2. Taken on a falling RBL, that trip lies below
* the static one by the bitline slope times the inverter delay, so a copy of
* the sense cell under a slow ramp gives the static trip as well, and the
* margin is taken to the higher of the two.

* ------------------------------------------------------------------------------
* Supply, pin vectors and pin loads
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
.model stimulus d_source(input_file="$ROOT/benches/leak.vec")
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/pins.spice

* ------------------------------------------------------------------------------
* Static trip, a copy of the sense cell with an output latch as load
* ------------------------------------------------------------------------------
* 8 mV/ns against an inverter delay under 0.1 ns leaves the trip within 1 mV.
vramp     rbl_ramp  0  pwl(0 {vdd} 240n 0)
xramp     rbl_ramp  so_ramp  vdd 0  sense
xramp_q   so_ramp   vdd 0  q_ramp  vdd 0  latch

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options klu
.tran 20p 240n 0 100p

.control
set num_threads=1
* XSPICE devices make ngspice drop trtol to 1; this restores the default.
set xtrtol=7
save clk vdd xdut.olat rbl_ramp so_ramp
let bit = 0
while bit lt 16
  save xdut.xcolumn{$&bit}.rbl xdut.so{$&bit}
  let row = 0
  while row lt 16
    save xdut.xcolumn{$&bit}.xcell{$&row}.q xdut.xcolumn{$&bit}.xcell{$&row}.qb
    let row = row + 1
  end
  let bit = bit + 1
end
run

let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply

* ------------------------------------------------------------------------------
* Edges of the long read and of the trip read
* ------------------------------------------------------------------------------
* A failed meas keeps its old value, so each is preset to a value that fails.
let t_long = 1
let t_close = 0
let t_trip = 1
meas tran t_long  when v(clk)=$&half rise=1 from=199n to=202n
meas tran t_close when v(xdut.olat)=$&half fall=1 from=220n to=224n
meas tran t_trip  when v(clk)=$&half rise=1 from=224n to=227n
let t_check = t_long - 0.5n
let t_trip_check = t_trip - 0.5n
let t_trip_end = t_trip + 4.5n
let t_ramp = 0
meas tran t_ramp when v(so_ramp)=$&half rise=1
let trip_static = supply
meas tran trip_static find v(rbl_ramp) at=$&t_ramp

* ------------------------------------------------------------------------------
* Stored data at the rails before the measured edges
* ------------------------------------------------------------------------------
let wrong = 0
let bit = 0
while bit lt 16
  meas tran q_target  find v(xdut.xcolumn{$&bit}.xcell0.q)  at=$&t_check
  meas tran qb_target find v(xdut.xcolumn{$&bit}.xcell0.qb) at=$&t_check
  let wrong = wrong + (q_target lt high) + (qb_target gt low)
  let row = 1
  while row lt 16
    meas tran q_neighbour  find v(xdut.xcolumn{$&bit}.xcell{$&row}.q)  at=$&t_check
    meas tran qb_neighbour find v(xdut.xcolumn{$&bit}.xcell{$&row}.qb) at=$&t_check
    let wrong = wrong + (q_neighbour gt low) + (qb_neighbour lt high)
    let row = row + 1
  end
  meas tran q_trip  find v(xdut.xcolumn{$&bit}.xcell1.q)  at=$&t_trip_check
  meas tran qb_trip find v(xdut.xcolumn{$&bit}.xcell1.qb) at=$&t_trip_check
  let wrong = wrong + (q_trip gt low) + (qb_trip lt high)
  let bit = bit + 1
end

* ------------------------------------------------------------------------------
* Bitline at the end of the phase and sense trip, every column
* ------------------------------------------------------------------------------
let margin = supply
let droop = 0
let trip_worst = 0
let bit = 0
while bit lt 16
  let rbl_start = 0
  let rbl_end = 0
  let t_so = 1
  let trip = supply
  meas tran rbl_start find v(xdut.xcolumn{$&bit}.rbl) at=$&t_long
  meas tran rbl_end   min  v(xdut.xcolumn{$&bit}.rbl) from=$&t_long to=$&t_close
  meas tran t_so when v(xdut.so{$&bit})=$&half rise=1 from=$&t_trip to=$&t_trip_end
  meas tran trip find v(xdut.xcolumn{$&bit}.rbl) at=$&t_so
  let trip = trip + (trip_static - trip) * (trip_static gt trip)
  let margin = margin + (rbl_end - trip - margin) * (rbl_end - trip lt margin)
  let droop = droop + (rbl_start - rbl_end - droop) * (rbl_start - rbl_end gt droop)
  let trip_worst = trip_worst + (trip - trip_worst) * (trip gt trip_worst)
  let bit = bit + 1
end

let margin_mv = margin * 1e3
let rbl_droop_mv = droop * 1e3
let trip_mv = trip_worst * 1e3
let phase_ns = (t_close - t_long) * 1e9
let trip_static_mv = trip_static * 1e3
print rbl_droop_mv trip_mv trip_static_mv phase_ns

* margin_mv only for a valid measurement
* The row fails on a missing figure, so a run whose cells were off their rails
* withholds the figure instead of passing it.
if wrong eq 0
  print margin_mv
else
  echo leak: margin_mv withheld, a measured cell was off its rails
end
.endc
.end
