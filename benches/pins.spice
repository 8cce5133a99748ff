* ==============================================================================
* pins.spice  macro with its source impedances and Q loads
* ==============================================================================
* The deck drives clksrc, cesrc, wesrc, a0src..a3src and d0src..d15src and
* defines the macro supply node vdd. Every input reaches its pin through
* 1 kohm, the clock through 200 ohm, and every Q carries 20 fF.

.include $ROOT/netlist/column.spice
.include $ROOT/netlist/jabram.spice

* ------------------------------------------------------------------------------
* Source impedances
* ------------------------------------------------------------------------------
rclk clksrc clk 200
rce  cesrc  ce  1k
rwe  wesrc  we  1k
ra0  a0src  a0  1k
ra1  a1src  a1  1k
ra2  a2src  a2  1k
ra3  a3src  a3  1k
rd0  d0src  d0  1k
rd1  d1src  d1  1k
rd2  d2src  d2  1k
rd3  d3src  d3  1k
rd4  d4src  d4  1k
rd5  d5src  d5  1k
rd6  d6src  d6  1k
rd7  d7src  d7  1k
rd8  d8src  d8  1k
rd9  d9src  d9  1k
rd10 d10src d10 1k
rd11 d11src d11 1k
rd12 d12src d12 1k
rd13 d13src d13 1k
rd14 d14src d14 1k
rd15 d15src d15 1k

* ------------------------------------------------------------------------------
* Macro and Q loads
* ------------------------------------------------------------------------------
xdut clk ce we a0 a1 a2 a3
+    d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+    vdd 0 jabram

cq0  q0  0 20f
cq1  q1  0 20f
cq2  q2  0 20f
cq3  q3  0 20f
cq4  q4  0 20f
cq5  q5  0 20f
cq6  q6  0 20f
cq7  q7  0 20f
cq8  q8  0 20f
cq9  q9  0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f
