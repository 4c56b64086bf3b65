# Reuna controller constraints

current_design reuna_ctrl

# Clocks
create_clock -name clk_logic -period 12.8 [get_ports clk_logic]
create_clock -name fb -period 6.4 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate every cell and net by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port and codes on clk_logic
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_logic -max 2.56 $register_inputs
set_input_delay -clock clk_logic -min 0.0 $register_inputs
set_output_delay -clock clk_logic -max 2.56 [all_outputs]
set_output_delay -clock clk_logic -min 0.0 [all_outputs]

# Analog status inputs
# These change at any time and go only to sync_status, so they are timed for
# setup against clk_logic to bound the wire, and their hold check is dropped.
set status_inputs [get_ports {amp_ok in_window vt_low vt_high}]
set_input_delay -clock clk_logic 0.0 $status_inputs
set_false_path -hold -from $status_inputs

# Reset asserts at any time and is released through reuna_reset in each domain
set_input_delay -clock clk_logic 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Crossings between clk_logic and fb
# The domains are asynchronous. Every crossing is bounded by one fb period from
# the launching clock pin, so that the ten Gray bits of one count reach
# sync_gray in the same clk_logic cycle, and its hold check is dropped.
set_max_delay 6.4 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_logic]
set_max_delay 6.4 -ignore_clock_latency -from [get_clocks clk_logic] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks fb]
