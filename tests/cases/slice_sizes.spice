* slice_sizes.spice  two device lines and lines that are no device
Xa  d g s b  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb  d g s b  sky130_fd_pr__pfet_01v8  l=4  w=0.42
rwire  a b  2.19
.param w=3
