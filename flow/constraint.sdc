# ==============================================================================
# constraint.sdc  timing of jabram_bist against the jabram macro
# ==============================================================================

current_design jabram_bist

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period        10.0
set half_period   [expr {$period / 2}]

create_clock -name clk -period $period -waveform [list 0 $half_period] [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Macro access
# ------------------------------------------------------------------------------

set macro_inputs  [get_ports {ce we addr[*] din[*]}]
set macro_output  [get_ports {dout[*]}]

set macro_setup   1.0
set macro_hold    $half_period
set q_access      5.0

# Bench access on the extracted column in the schematic periphery gave
# access.q_hold_ns of 0.627 ns at ff, 1.95 V, 125 C and 0.565 ns at ff, 1.95 V,
# -40 C. Q is taken to move 0.5 ns after the rising edge of the next read, and
# the row q_min_hold keeps that figure at 0.5 ns or more.
set q_hold        0.5

# The macro clocks ce, we, addr and din on the rising edge and needs them held
# until the falling edge after it. Both windows count from that rising edge, so
# one edge carries both delays and no -add_delay is needed.
set_output_delay -max $macro_setup          -clock clk $macro_inputs
set_output_delay -min [expr {-$macro_hold}] -clock clk $macro_inputs

set_input_delay  -max $q_access             -clock clk $macro_output
set_input_delay  -min $q_hold               -clock clk $macro_output

# ------------------------------------------------------------------------------
# Test port
# ------------------------------------------------------------------------------

# start, mode and the results meet rising-edge logic outside, which is given a
# fifth of the period.
set test_inputs   [get_ports {rst_n start mode[*]}]
set test_outputs  [get_ports {done fail bits_ok[*]}]

set test_budget   [expr {0.2 * $period}]

set_input_delay  -max $test_budget          -clock clk $test_inputs
set_input_delay  -min 0.0                   -clock clk $test_inputs

set_output_delay -max $test_budget          -clock clk $test_outputs
set_output_delay -min 0.0                   -clock clk $test_outputs
