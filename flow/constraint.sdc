current_design mbak_cal

# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# INPUTS
# replica_fail comes from the replica's flop on the falling edge.
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports replica_fail]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports replica_fail]
# The controller releases rst_n 1 ns after its clock edge, and the logic's clock (ph_eval) lags
# that edge by at most 0.4 ns, so rst_n moves no sooner than 0.5 ns after the logic's edge.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# OUTPUTS
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
