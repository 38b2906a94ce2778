# Timing constraints of control
current_design control

# Clock
create_clock -name clk -period 100.0 -waveform {0.0 50.0} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Comparator decision
# cmp counts from the rising edge that strobes the comparator, which resolves within
# 20 ns, and is captured at the next falling edge. It holds until the next strobe.
set_input_delay -clock clk -max 20.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# Static and falling-edge inputs
# sel, trim_load and trim_in are launched by registers on the falling edge, so they
# can change 0.3 ns after the same edge that samples them here.
set edge_inputs [get_ports {sel[*] trim_load trim_in[*]}]
set_input_delay -clock clk -clock_fall -max 5.0 $edge_inputs
set_input_delay -clock clk -clock_fall -min 0.3 $edge_inputs

# Asynchronous reset
# rst_n gets no input delay, so no check is made on it. Its release has no relation to clk,
# and it reaches only the reset pins of the two synchroniser flops, where the second flop
# absorbs a release inside the recovery window of the first. The synchroniser's output is
# an ordinary falling-edge launch, and its recovery and removal checks at every other
# register are timed like setup and hold.

# Outputs
# Every output moves at the falling edge. The buffers in clkgen and the switch drivers
# must have it 5 ns before the next rising edge, and see no change ahead of the falling edge.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]
