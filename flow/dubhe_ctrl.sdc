# Constraints of dubhe_ctrl

set period 8.889
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5 %
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Inputs from the baseband, clocked by clk
set data_inputs [get_ports {code[*] settle[*]}]
set_input_delay -clock clk -max 2.0 $data_inputs
set_input_delay -clock clk -min 0.1 $data_inputs

# Decode lines and status, retimed by the sites on the falling edge of gclk.
# The 1 ns output delay before that edge covers the line buffers and the
# setup of the site's retiming flop.
set decode_outputs [get_ports {rowf[*] rows[*] coln[*] lsb[*] fast ready}]
set_output_delay -clock clk -clock_fall -max 1.0 $decode_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $decode_outputs

# pd is asynchronous to clk and its release passes a two-flop synchroniser,
# so it keeps a one-period bound on its paths and no hold check.
set_max_delay -ignore_clock_latency $period -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
