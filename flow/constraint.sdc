# Sequencer constraints

current_design sequencer

# 100 MHz reference clock, gated by en
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# det comes from the comparator's output latch, clocked on the same edge
set_input_delay 2.0 -clock clk [get_ports det]

# en is asynchronous: it clears every flop and gates ready at once
set_input_delay 2.0 -clock clk [get_ports en]

set_output_delay 2.0 -clock clk [get_ports {det_arm div_run ready}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
