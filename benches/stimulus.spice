* ==============================================================================
* stimulus.spice  pin vectors through 150 ps bridges
* ==============================================================================
* The deck defines the model `stimulus`, a d_source reading its vector file.

avectors [s_clk s_ce s_we s_a3 s_a2 s_a1 s_a0
+         s_d15 s_d14 s_d13 s_d12 s_d11 s_d10 s_d9 s_d8 s_d7 s_d6 s_d5 s_d4 s_d3 s_d2 s_d1 s_d0] stimulus
abridge  [s_clk s_ce s_we s_a3 s_a2 s_a1 s_a0
+         s_d15 s_d14 s_d13 s_d12 s_d11 s_d10 s_d9 s_d8 s_d7 s_d6 s_d5 s_d4 s_d3 s_d2 s_d1 s_d0]
+        [clksrc cesrc wesrc a3src a2src a1src a0src
+         d15src d14src d13src d12src d11src d10src d9src d8src d7src d6src d5src d4src d3src d2src d1src d0src] pinbridge
.model pinbridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p)
