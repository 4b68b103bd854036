current_design sequencer

create_clock -name test_clk -period 10.0 [get_ports test_clk]

# 5% on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# cmp settles in the comparator's high phase, 0.2 to 2 ns after the edge
set_input_delay -clock test_clk -max 2.0 [get_ports cmp]
set_input_delay -clock test_clk -min 0.2 [get_ports cmp]

# sel reaches the comparator before its sampling phase, the low half
set_output_delay -clock test_clk -max 5.0 [get_ports sel]
set_output_delay -clock test_clk -min 0 [get_ports sel]

# the rest: 2 ns on to the bias block and the pins
set_output_delay -clock test_clk -max 2.0 [get_ports {thold pass_lo pass_hi done}]
set_output_delay -clock test_clk -min 0 [get_ports {thold pass_lo pass_hi done}]

# test_en is asynchronous: its release is synchronised, so only its spread to the two flops is bounded
set_max_delay 2.0 -from [get_ports test_en]
set_false_path -hold -from [get_ports test_en]
