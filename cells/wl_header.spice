* ==============================================================================
* wl_header.spice  word-line supply header and its decoupling
* ==============================================================================
.subckt wl_header RDEN WREN VWL VHEADER VDD VSS

* The WWL, RWL and REPL drivers draw from VWL, which floats below VHEADER
* between accesses. The header stacks their leakage in standby.

* header gate, header on while RDEN or WREN is high
Xheader_g_p0 header_off   RDEN         header_g_p0  VDD      sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58        $ header off in 1.5 ns at ss 1.2 V, on in standby
Xheader_g_p1 header_g_p0  WREN         VDD          VDD      sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58        $ header off in 1.5 ns at ss 1.2 V, on in standby
Xheader_g_n0 header_off   RDEN         VSS          VSS      sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ header on with the row gates at ss 1.2 V
Xheader_g_n1 header_off   WREN         VSS          VSS      sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58          $ header on with the row gates at ss 1.2 V

* header, source and body on VHEADER
Xheader      VWL          header_off   VHEADER      VHEADER  sky130_fd_pr__pfet_01v8  w=80    l=0.18  ad=23.200 as=23.200 pd=160.6 ps=160.6      $ vwl droop near 60 mV at ss 1.2 V, L 0.18 for standby

* header supply decoupling
Xdecap       VSS          VWL          VSS          VSS      sky130_fd_pr__nfet_01v8  w=8     l=4     ad=2.320 as=2.320 pd=16.58 ps=16.58        $ about 0.27 pF, vwl droop at ss 1.2 V

.ends wl_header
