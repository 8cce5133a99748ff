jabram off current per um of nfet_01v8 and pfet_01v8, gate at the off rail
* ==============================================================================
* offcurrent.sp  off current per um of the core devices
* ==============================================================================

* The kit's models are binned in width, so the current per um changes by up to
* a factor of ten from one width to the next. Every width in use in cells/ is
* measured at its length, with w=1 at each length as the reference.

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply           sup              0      {vdd}

* ------------------------------------------------------------------------------
* nfet, drain at VDD, gate, source and bulk at VSS
* ------------------------------------------------------------------------------
vd_n_w0p42_l0p15  d_n_w0p42_l0p15  0      {vdd}
vd_n_w0p64_l0p15  d_n_w0p64_l0p15  0      {vdd}
vd_n_w0p84_l0p15  d_n_w0p84_l0p15  0      {vdd}
vd_n_w1_l0p15     d_n_w1_l0p15     0      {vdd}
vd_n_w1p5_l0p15   d_n_w1p5_l0p15   0      {vdd}
vd_n_w2_l0p15     d_n_w2_l0p15     0      {vdd}
vd_n_w3_l0p15     d_n_w3_l0p15     0      {vdd}
vd_n_w4_l0p15     d_n_w4_l0p15     0      {vdd}
vd_n_w6_l0p15     d_n_w6_l0p15     0      {vdd}
vd_n_w12_l0p15    d_n_w12_l0p15    0      {vdd}
vd_n_w1_l0p18     d_n_w1_l0p18     0      {vdd}
vd_n_w1_l4p0      d_n_w1_l4p0      0      {vdd}

Xn_w0p42_l0p15   d_n_w0p42_l0p15  0     0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ cell pass gate and read port
Xn_w0p64_l0p15   d_n_w0p64_l0p15  0     0     0     sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ cell pull-down
Xn_w0p84_l0p15   d_n_w0p84_l0p15  0     0     0     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ row select pull-down
Xn_w1_l0p15      d_n_w1_l0p15     0     0     0     sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference width, predecode
Xn_w1p5_l0p15    d_n_w1p5_l0p15   0     0     0     sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Q driver pull-down
Xn_w2_l0p15      d_n_w2_l0p15     0     0     0     sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ write driver pull-down
Xn_w3_l0p15      d_n_w3_l0p15     0     0     0     sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ word-line driver pull-down
Xn_w4_l0p15      d_n_w4_l0p15     0     0     0     sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ clock gate stack
Xn_w6_l0p15      d_n_w6_l0p15     0     0     0     sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ control line buffers
Xn_w12_l0p15     d_n_w12_l0p15    0     0     0     sky130_fd_pr__nfet_01v8  w=12    l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ foot driver pull-down
Xn_w1_l0p18      d_n_w1_l0p18     0     0     0     sky130_fd_pr__nfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference width
Xn_w1_l4p0       d_n_w1_l4p0      0     0     0     sky130_fd_pr__nfet_01v8  w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference width

* ------------------------------------------------------------------------------
* pfet, drain at VSS, gate, source and bulk at VDD
* ------------------------------------------------------------------------------
vd_p_w0p42_l0p15  d_p_w0p42_l0p15  0      0
vd_p_w1_l0p15     d_p_w1_l0p15     0      0
vd_p_w1p5_l0p15   d_p_w1p5_l0p15   0      0
vd_p_w2_l0p15     d_p_w2_l0p15     0      0
vd_p_w3_l0p15     d_p_w3_l0p15     0      0
vd_p_w4_l0p15     d_p_w4_l0p15     0      0
vd_p_w6_l0p15     d_p_w6_l0p15     0      0
vd_p_w8_l0p15     d_p_w8_l0p15     0      0
vd_p_w0p42_l0p18  d_p_w0p42_l0p18  0      0
vd_p_w0p84_l0p18  d_p_w0p84_l0p18  0      0
vd_p_w1_l0p18     d_p_w1_l0p18     0      0
vd_p_w1p26_l0p18  d_p_w1p26_l0p18  0      0
vd_p_w2_l0p18     d_p_w2_l0p18     0      0
vd_p_w3_l0p18     d_p_w3_l0p18     0      0
vd_p_w4_l0p18     d_p_w4_l0p18     0      0
vd_p_w6_l0p18     d_p_w6_l0p18     0      0
vd_p_w16_l0p18    d_p_w16_l0p18    0      0
vd_p_w40_l0p18    d_p_w40_l0p18    0      0
vd_p_w0p42_l4p0   d_p_w0p42_l4p0   0      0
vd_p_w1_l4p0      d_p_w1_l4p0      0      0

Xp_w0p42_l0p15   d_p_w0p42_l0p15  sup   sup   sup   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ cell pull-up
Xp_w1_l0p15      d_p_w1_l0p15     sup   sup   sup   sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference width, precharge, restore
Xp_w1p5_l0p15    d_p_w1p5_l0p15   sup   sup   sup   sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ control gate pull-up
Xp_w2_l0p15      d_p_w2_l0p15     sup   sup   sup   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ row gate pull-up, sense
Xp_w3_l0p15      d_p_w3_l0p15     sup   sup   sup   sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ clock gate pull-up
Xp_w4_l0p15      d_p_w4_l0p15     sup   sup   sup   sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ foot driver pull-up
Xp_w6_l0p15      d_p_w6_l0p15     sup   sup   sup   sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ control line buffers
Xp_w8_l0p15      d_p_w8_l0p15     sup   sup   sup   sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ word-line driver pull-up
Xp_w0p42_l0p18   d_p_w0p42_l0p18  sup   sup   sup   sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ latch keeper
Xp_w0p84_l0p18   d_p_w0p84_l0p18  sup   sup   sup   sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ write enable inverter
Xp_w1_l0p18      d_p_w1_l0p18     sup   sup   sup   sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference width, latch input, predecode
Xp_w1p26_l0p18   d_p_w1p26_l0p18  sup   sup   sup   sky130_fd_pr__pfet_01v8  w=1.26  l=0.18  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ address inverter
Xp_w2_l0p18      d_p_w2_l0p18     sup   sup   sup   sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ row select stack
Xp_w3_l0p18      d_p_w3_l0p18     sup   sup   sup   sky130_fd_pr__pfet_01v8  w=3     l=0.18  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ Q driver pull-up
Xp_w4_l0p18      d_p_w4_l0p18     sup   sup   sup   sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ control line buffers
Xp_w6_l0p18      d_p_w6_l0p18     sup   sup   sup   sky130_fd_pr__pfet_01v8  w=6     l=0.18  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ precharge and restore buffers
Xp_w16_l0p18     d_p_w16_l0p18    sup   sup   sup   sky130_fd_pr__pfet_01v8  w=16    l=0.18  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ RDEN and WREN drivers
Xp_w40_l0p18     d_p_w40_l0p18    sup   sup   sup   sky130_fd_pr__pfet_01v8  w=40    l=0.18  ad=11.6   as=11.6   pd=80.58  ps=80.58  $ word-line supply header
Xp_w0p42_l4p0    d_p_w0p42_l4p0   sup   sup   sup   sky130_fd_pr__pfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42   ps=1.42   $ sense keeper
Xp_w1_l4p0       d_p_w1_l4p0      sup   sup   sup   sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference width

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
op

* drain current in nA per um of width
let ioff_n_w0p42_l0p15_na_um  = abs(i(vd_n_w0p42_l0p15)) * 1e9 / 0.42
let ioff_n_w0p64_l0p15_na_um  = abs(i(vd_n_w0p64_l0p15)) * 1e9 / 0.64
let ioff_n_w0p84_l0p15_na_um  = abs(i(vd_n_w0p84_l0p15)) * 1e9 / 0.84
let ioff_n_w1_l0p15_na_um     = abs(i(vd_n_w1_l0p15))    * 1e9 / 1
let ioff_n_w1p5_l0p15_na_um   = abs(i(vd_n_w1p5_l0p15))  * 1e9 / 1.5
let ioff_n_w2_l0p15_na_um     = abs(i(vd_n_w2_l0p15))    * 1e9 / 2
let ioff_n_w3_l0p15_na_um     = abs(i(vd_n_w3_l0p15))    * 1e9 / 3
let ioff_n_w4_l0p15_na_um     = abs(i(vd_n_w4_l0p15))    * 1e9 / 4
let ioff_n_w6_l0p15_na_um     = abs(i(vd_n_w6_l0p15))    * 1e9 / 6
let ioff_n_w12_l0p15_na_um    = abs(i(vd_n_w12_l0p15))   * 1e9 / 12
let ioff_n_w1_l0p18_na_um     = abs(i(vd_n_w1_l0p18))    * 1e9 / 1
let ioff_n_w1_l4p0_na_um      = abs(i(vd_n_w1_l4p0))     * 1e9 / 1

let ioff_p_w0p42_l0p15_na_um  = abs(i(vd_p_w0p42_l0p15)) * 1e9 / 0.42
let ioff_p_w1_l0p15_na_um     = abs(i(vd_p_w1_l0p15))    * 1e9 / 1
let ioff_p_w1p5_l0p15_na_um   = abs(i(vd_p_w1p5_l0p15))  * 1e9 / 1.5
let ioff_p_w2_l0p15_na_um     = abs(i(vd_p_w2_l0p15))    * 1e9 / 2
let ioff_p_w3_l0p15_na_um     = abs(i(vd_p_w3_l0p15))    * 1e9 / 3
let ioff_p_w4_l0p15_na_um     = abs(i(vd_p_w4_l0p15))    * 1e9 / 4
let ioff_p_w6_l0p15_na_um     = abs(i(vd_p_w6_l0p15))    * 1e9 / 6
let ioff_p_w8_l0p15_na_um     = abs(i(vd_p_w8_l0p15))    * 1e9 / 8
let ioff_p_w0p42_l0p18_na_um  = abs(i(vd_p_w0p42_l0p18)) * 1e9 / 0.42
let ioff_p_w0p84_l0p18_na_um  = abs(i(vd_p_w0p84_l0p18)) * 1e9 / 0.84
let ioff_p_w1_l0p18_na_um     = abs(i(vd_p_w1_l0p18))    * 1e9 / 1
let ioff_p_w1p26_l0p18_na_um  = abs(i(vd_p_w1p26_l0p18)) * 1e9 / 1.26
let ioff_p_w2_l0p18_na_um     = abs(i(vd_p_w2_l0p18))    * 1e9 / 2
let ioff_p_w3_l0p18_na_um     = abs(i(vd_p_w3_l0p18))    * 1e9 / 3
let ioff_p_w4_l0p18_na_um     = abs(i(vd_p_w4_l0p18))    * 1e9 / 4
let ioff_p_w6_l0p18_na_um     = abs(i(vd_p_w6_l0p18))    * 1e9 / 6
let ioff_p_w16_l0p18_na_um    = abs(i(vd_p_w16_l0p18))   * 1e9 / 16
let ioff_p_w40_l0p18_na_um    = abs(i(vd_p_w40_l0p18))   * 1e9 / 40
let ioff_p_w0p42_l4p0_na_um   = abs(i(vd_p_w0p42_l4p0))  * 1e9 / 0.42
let ioff_p_w1_l4p0_na_um      = abs(i(vd_p_w1_l4p0))     * 1e9 / 1

print ioff_n_w0p42_l0p15_na_um ioff_n_w0p64_l0p15_na_um ioff_n_w0p84_l0p15_na_um ioff_n_w1_l0p15_na_um
print ioff_n_w1p5_l0p15_na_um ioff_n_w2_l0p15_na_um ioff_n_w3_l0p15_na_um ioff_n_w4_l0p15_na_um
print ioff_n_w6_l0p15_na_um ioff_n_w12_l0p15_na_um ioff_n_w1_l0p18_na_um ioff_n_w1_l4p0_na_um
print ioff_p_w0p42_l0p15_na_um ioff_p_w1_l0p15_na_um ioff_p_w1p5_l0p15_na_um ioff_p_w2_l0p15_na_um
print ioff_p_w3_l0p15_na_um ioff_p_w4_l0p15_na_um ioff_p_w6_l0p15_na_um ioff_p_w8_l0p15_na_um
print ioff_p_w0p42_l0p18_na_um ioff_p_w0p84_l0p18_na_um ioff_p_w1_l0p18_na_um ioff_p_w1p26_l0p18_na_um
print ioff_p_w2_l0p18_na_um ioff_p_w3_l0p18_na_um ioff_p_w4_l0p18_na_um ioff_p_w6_l0p18_na_um
print ioff_p_w16_l0p18_na_um ioff_p_w40_l0p18_na_um ioff_p_w0p42_l4p0_na_um ioff_p_w1_l4p0_na_um
.endc
.end
