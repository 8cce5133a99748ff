* offcurrent.sp  off current per um of the core devices
* ==============================================================================
* offcurrent.sp  off current per um of nfet and pfet
* ==============================================================================

* ------------------------------------------------------------------------------
* Devices, 1 um wide, gate at the off rail
* ------------------------------------------------------------------------------
vdn_l015  dn_l015  0  {vdd}
Xn_l015   dn_l015  0  0  0  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

vsup      sup      0  {vdd}
vdp_l015  dp_l015  0  0
Xp_l015   dp_l015  sup  sup  sup  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
vdp_l050  dp_l050  0  0
Xp_l050   dp_l050  sup  sup  sup  sky130_fd_pr__pfet_01v8  w=1.0 l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58
vdp_l100  dp_l100  0  0
Xp_l100   dp_l100  sup  sup  sup  sky130_fd_pr__pfet_01v8  w=1.0 l=1.0   ad=0.29 as=0.29 pd=2.58 ps=2.58
vdp_l400  dp_l400  0  0
Xp_l400   dp_l400  sup  sup  sup  sky130_fd_pr__pfet_01v8  w=1.0 l=4.0   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Currents in nA per um
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let ioff_n_l015_na_um = -i(vdn_l015)*1e9
let ioff_p_l015_na_um = i(vdp_l015)*1e9
let ioff_p_l050_na_um = i(vdp_l050)*1e9
let ioff_p_l100_na_um = i(vdp_l100)*1e9
let ioff_p_l400_na_um = i(vdp_l400)*1e9
print ioff_n_l015_na_um ioff_p_l015_na_um ioff_p_l050_na_um ioff_p_l100_na_um ioff_p_l400_na_um
.endc
.end
