# Power sequencer constraints
current_design persist_power_sequencer

# Define the 50 MHz clock with the host's latency and slew
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_latency -source -early 0.3 [get_clocks clk]
set_clock_latency -source -late 0.6 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive the inputs from a kit buffer, and load each output with a buf_2 behind 60 um of wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# The host changes SLEEP and releases RST_N after a falling edge, as the sequencer samples on the next one
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports {sleep rst_n}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {sleep rst_n}]

# The macro's control gates its phase enables with the outputs at the next rising edge
set_output_delay -clock clk -max 3.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate cells and wires by 5 %, so the flow repairs against the sign-off margin
set_timing_derate -early 0.95
set_timing_derate -late 1.05
