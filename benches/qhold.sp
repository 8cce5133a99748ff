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
* Only a 1 ns cap, so the step grows between edges. At ss it moved the
* slack by 6 ps and the word-line levels by under 0.1% of VDD, both ways.
.options klu
.tran 20p 95n 0 1n

.control
set num_threads=1
* XSPICE devices make ngspice drop trtol to 1; this restores the default.
set xtrtol=7
* Cell nodes carry the flat names of the extracted column (xcell3_q), because
* signoff renames probes only of a column placed in the deck itself.
save vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+    xdut.xcolumn0.xcell3_q xdut.xcolumn0.xcell3_qb xdut.xcolumn1.xcell3_q xdut.xcolumn1.xcell3_qb xdut.xcolumn2.xcell3_q xdut.xcolumn2.xcell3_qb xdut.xcolumn3.xcell3_q xdut.xcolumn3.xcell3_qb
+    xdut.xcolumn4.xcell3_q xdut.xcolumn4.xcell3_qb xdut.xcolumn5.xcell3_q xdut.xcolumn5.xcell3_qb xdut.xcolumn6.xcell3_q xdut.xcolumn6.xcell3_qb xdut.xcolumn7.xcell3_q xdut.xcolumn7.xcell3_qb
+    xdut.xcolumn8.xcell3_q xdut.xcolumn8.xcell3_qb xdut.xcolumn9.xcell3_q xdut.xcolumn9.xcell3_qb xdut.xcolumn10.xcell3_q xdut.xcolumn10.xcell3_qb xdut.xcolumn11.xcell3_q xdut.xcolumn11.xcell3_qb
+    xdut.xcolumn12.xcell3_q xdut.xcolumn12.xcell3_qb xdut.xcolumn13.xcell3_q xdut.xcolumn13.xcell3_qb xdut.xcolumn14.xcell3_q xdut.xcolumn14.xcell3_qb xdut.xcolumn15.xcell3_q xdut.xcolumn15.xcell3_qb
+    xdut.xcolumn0.xcell12_q xdut.xcolumn0.xcell12_qb xdut.xcolumn1.xcell12_q xdut.xcolumn1.xcell12_qb xdut.xcolumn2.xcell12_q xdut.xcolumn2.xcell12_qb xdut.xcolumn3.xcell12_q xdut.xcolumn3.xcell12_qb
+    xdut.xcolumn4.xcell12_q xdut.xcolumn4.xcell12_qb xdut.xcolumn5.xcell12_q xdut.xcolumn5.xcell12_qb xdut.xcolumn6.xcell12_q xdut.xcolumn6.xcell12_qb xdut.xcolumn7.xcell12_q xdut.xcolumn7.xcell12_qb
+    xdut.xcolumn8.xcell12_q xdut.xcolumn8.xcell12_qb xdut.xcolumn9.xcell12_q xdut.xcolumn9.xcell12_qb xdut.xcolumn10.xcell12_q xdut.xcolumn10.xcell12_qb xdut.xcolumn11.xcell12_q xdut.xcolumn11.xcell12_qb
+    xdut.xcolumn12.xcell12_q xdut.xcolumn12.xcell12_qb xdut.xcolumn13.xcell12_q xdut.xcolumn13.xcell12_qb xdut.xcolumn14.xcell12_q xdut.xcolumn14.xcell12_qb xdut.xcolumn15.xcell12_q xdut.xcolumn15.xcell12_qb
+    xdut.xcolumn0.xcell6_q xdut.xcolumn0.xcell6_qb xdut.xcolumn1.xcell6_q xdut.xcolumn1.xcell6_qb xdut.xcolumn2.xcell6_q xdut.xcolumn2.xcell6_qb xdut.xcolumn3.xcell6_q xdut.xcolumn3.xcell6_qb
+    xdut.xcolumn4.xcell6_q xdut.xcolumn4.xcell6_qb xdut.xcolumn5.xcell6_q xdut.xcolumn5.xcell6_qb xdut.xcolumn6.xcell6_q xdut.xcolumn6.xcell6_qb xdut.xcolumn7.xcell6_q xdut.xcolumn7.xcell6_qb
+    xdut.xcolumn8.xcell6_q xdut.xcolumn8.xcell6_qb xdut.xcolumn9.xcell6_q xdut.xcolumn9.xcell6_qb xdut.xcolumn10.xcell6_q xdut.xcolumn10.xcell6_qb xdut.xcolumn11.xcell6_q xdut.xcolumn11.xcell6_qb
+    xdut.xcolumn12.xcell6_q xdut.xcolumn12.xcell6_qb xdut.xcolumn13.xcell6_q xdut.xcolumn13.xcell6_qb xdut.xcolumn14.xcell6_q xdut.xcolumn14.xcell6_qb xdut.xcolumn15.xcell6_q xdut.xcolumn15.xcell6_qb
save clk xdut.olat xdut.pre_b xdut.wrst_b xdut.lopen
let bit = 0
while bit lt 16
  save xdut.so{$&bit} xdut.wwl{$&bit}_15 xdut.rwl{$&bit}_15
  let bit = bit + 1
end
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
  meas tran vq find v(xdut.xcolumn{$&bit}.xcell3_q) at=54.9n
  meas tran vqb find v(xdut.xcolumn{$&bit}.xcell3_qb) at=54.9n
  let ready = ready * ((one * (vq lt low) * (vqb gt high)) + ((1 - one) * (vq gt high) * (vqb lt low)))
  let vq = half
  let vqb = half
  meas tran vq find v(xdut.xcolumn{$&bit}.xcell12_q) at=64.9n
  meas tran vqb find v(xdut.xcolumn{$&bit}.xcell12_qb) at=64.9n
  let ready = ready * ((one * (vq gt high) * (vqb lt low)) + ((1 - one) * (vq lt low) * (vqb gt high)))
  let vq = half
  let vqb = half
  meas tran vq find v(xdut.xcolumn{$&bit}.xcell6_q) at=84.9n
  meas tran vqb find v(xdut.xcolumn{$&bit}.xcell6_qb) at=84.9n
  let ready = ready * ((one * (vq gt high) * (vqb lt low)) + ((1 - one) * (vq lt low) * (vqb gt high)))

  * B after the blocked write and the write of C
  let vq = half
  let vqb = half
  meas tran vq find v(xdut.xcolumn{$&bit}.xcell12_q) at=84.9n
  meas tran vqb find v(xdut.xcolumn{$&bit}.xcell12_qb) at=84.9n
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

* ------------------------------------------------------------------------------
* Falling-edge order at the far column
* ------------------------------------------------------------------------------
* highest word line at column 15
let wl_top = v(xdut.wwl0_15)
let row = 0
while row lt 16
  let wl_top = wl_top + (v(xdut.wwl{$&row}_15) - wl_top) * (v(xdut.wwl{$&row}_15) gt wl_top)
  let wl_top = wl_top + (v(xdut.rwl{$&row}_15) - wl_top) * (v(xdut.rwl{$&row}_15) gt wl_top)
  let row = row + 1
end

* reads of B, A and B
* Each edge time is preset to the clock's falling edge, where the word line
* is still high, and each level to VDD, so a missing edge fails its level.
* The hold slack is taken on bits that read 1, whose SO falls once RBL is
* restored.
let olat_top = 0
let restore_top = 0
let lopen_top = 0
let slack = 1
let slack_bits = 0
foreach edge 50n 60n 90n
  let t_fall = $edge
  let t_early = t_fall - 1n
  let t_late = t_fall + 1n
  let t_end = t_fall + 4n
  meas tran t_fall when v(clk)=$&half fall=1 from=$&t_early to=$&t_late
  let t_olat = t_fall
  let t_pre = t_fall
  let t_lopen = t_fall
  meas tran t_olat  when v(xdut.olat)=$&half  fall=1 from=$&t_fall to=$&t_end
  meas tran t_pre   when v(xdut.pre_b)=$&half fall=1 from=$&t_fall to=$&t_end
  meas tran t_lopen when v(xdut.lopen)=$&half rise=1 from=$&t_fall to=$&t_end
  let level = vfull
  meas tran level find wl_top at=$&t_olat
  let olat_top = olat_top + (level - olat_top) * (level gt olat_top)
  let level = vfull
  meas tran level find wl_top at=$&t_pre
  let restore_top = restore_top + (level - restore_top) * (level gt restore_top)
  let level = vfull
  meas tran level find wl_top at=$&t_lopen
  let lopen_top = lopen_top + (level - lopen_top) * (level gt lopen_top)

  let bit = 0
  while bit lt 16
    let so_read = 0
    meas tran so_read find v(xdut.so{$&bit}) at=$&t_olat
    if so_read gt half
      let so_moved = so_read - 0.1 * vfull
      let t_move = t_olat - 1n
      meas tran t_move when v(xdut.so{$&bit})=$&so_moved fall=1 from=$&t_pre to=$&t_end
      let gap = t_move - t_olat
      let slack = slack + (gap - slack) * (gap lt slack)
      let slack_bits = slack_bits + 1
    end
    let bit = bit + 1
  end
end

* writes of A, B and C
foreach edge 30n 40n 80n
  let t_fall = $edge
  let t_early = t_fall - 1n
  let t_late = t_fall + 1n
  let t_end = t_fall + 4n
  meas tran t_fall when v(clk)=$&half fall=1 from=$&t_early to=$&t_late
  let t_wrst = t_fall
  let t_lopen = t_fall
  meas tran t_wrst  when v(xdut.wrst_b)=$&half fall=1 from=$&t_fall to=$&t_end
  meas tran t_lopen when v(xdut.lopen)=$&half rise=1 from=$&t_fall to=$&t_end
  let level = vfull
  meas tran level find wl_top at=$&t_wrst
  let restore_top = restore_top + (level - restore_top) * (level gt restore_top)
  let level = vfull
  meas tran level find wl_top at=$&t_lopen
  let lopen_top = lopen_top + (level - lopen_top) * (level gt lopen_top)
end

let wl_at_olat_close_pct = 100 * olat_top / vfull
let wl_at_restore_pct = 100 * restore_top / vfull
let wl_at_lopen_pct = 100 * lopen_top / vfull
print wl_at_olat_close_pct wl_at_restore_pct wl_at_lopen_pct

* olat_hold_slack_ns only when all 24 ones were read
if slack_bits eq 24
  let olat_hold_slack_ns = slack * 1e9
  print olat_hold_slack_ns
else
  echo qhold: olat_hold_slack_ns withheld, $&slack_bits ones read where 24 were due
end
.endc
.end
