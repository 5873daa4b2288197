create_clock -name clk -period 10.0 [get_ports clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n dout}]
set_load 0.01 [all_outputs]

# The amplifier fires at the falling edge and dout settles 1 to 1.5 ns later, so
# it is valid 3 ns before the rising edge that samples it and never changes
# before the falling edge.
set_input_delay -clock clk -max 7.0 [get_ports dout]
set_input_delay -clock clk -min 5.0 [get_ports dout]

# The trim drivers and the bank take about 1 ns ahead of the falling edge, which
# leaves 4 ns of the high phase to the trim code and cal_busy.
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The reset release may come anywhere in the low phase. release_sync takes it
# through two flops, and every other register holds its reset value until
# release_sync[1] is set, so the release has no timing of its own.
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
