current_design cam_seq

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# COMMAND INPUTS
# se and we have the macro's 0.5 ns of setup and 0.3 ns of hold at the rising edge, the window that the
# whole-macro setup and hold bench drives. sleep reaches the state register through a hold delay cell and
# is given 1.0 ns of setup.
set_input_delay -clock clk -max 9.5 [get_ports {se we}]
set_input_delay -clock clk -max 9.0 [get_ports sleep]
set_input_delay -clock clk -min 0.3 [get_ports {sleep se we}]

# RESET
# rst_n is released through the two-register synchroniser on gclk, so only its assertion path is bounded.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# clamp and hdr_sleep change half a cycle after the rising edge and stay inside the macro, where they
# must settle before the next rising edge reaches phase_gen and the header.
set_output_delay -clock clk -max 2.0 [get_ports ready]
set_output_delay -clock clk -max 1.0 [get_ports {clamp hdr_sleep}]
set_output_delay -clock clk -min 0.0 [get_ports {clamp hdr_sleep ready}]
