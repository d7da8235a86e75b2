# ticab_cal constraints
current_design ticab_cal

# Clock from the chip
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs from the sense and the supervisor, outputs into the level shifters, a fifth of the period each.
# rst_n is released at any point of a cycle. Only count[0] changes at the first edge after release,
# so a register that misses that edge delays the sequence by one cycle and does no harm.
set inputs [list [get_ports cmp] [get_ports rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
