# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ELECTRICAL
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# The reset is taken to be released by a synchroniser on the bench clock beside the channel,
# so its release is timed against clk as recovery and removal.
set clocked [get_ports {rst_n delay[*] width[*]}]
set_input_delay -clock clk -max 2.0 $clocked
set_input_delay -clock clk -min 0.2 $clocked

# The comparator is asynchronous and reaches only the first synchroniser stage. Its wire is
# kept within 2 ns, and the hold check is dropped because no edge relation exists.
set_input_delay -clock clk 0.0 [get_ports cmp_upper]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports cmp_upper]
set_false_path -hold -from [get_ports cmp_upper]

# Delay and width are strapped pins that do not change while the channel runs.
set_false_path -from [get_ports {delay[*] width[*]}]

# OUTPUTS
# The switch drivers and the mask gate sit in the channel beside the block, and 2 ns is
# left for the wires to them.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
