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

# Inputs from the chip and the supervisor, outputs into the level shifters
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n cmp pd cal_req trim_load trim_in[*]}]
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Every input is asynchronous, so no path from an input port is timed.
# rst_n asserts at once and is released through two synchroniser stages. The gated clock stands still until
# the second stage lets go, and the other free-running registers keep their reset value at the release or are
# synchroniser stages themselves.
# pd, cal_req and trim_load each pass two synchroniser stages. trim_in is held while trim_load is high and is
# read only after trim_load has passed its synchroniser.
# The latch in ticab_sense regenerates cmp on strobe a cycle before the sampling edge and holds it until the
# edge after it.
set_false_path -from [get_ports {rst_n cmp pd cal_req trim_load trim_in[*]}]
