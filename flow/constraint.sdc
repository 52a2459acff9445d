# Trim-search controller constraints

current_design trim_search

# 50 MHz clock, shared with the macro
create_clock -name clk -period 20.0 [get_ports clk]

# port delays and loads
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 6.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# The macro's input latches sample CE, WE, A and D at the rising edge of the shared clock. These
# outputs take the largest setup and hold of the datasheet's timing table over every corner, the
# hold as a negative minimum delay. TRIM and STRESS change only with CE low, so they keep the
# defaults above.
set macro_inputs [get_ports {mem_ce mem_we mem_a[*] mem_d[*]}]
set_output_delay -clock clk -max -0.021 $macro_inputs
set_output_delay -clock clk -min -0.235 $macro_inputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
