# Decimator constraints

current_design athlix_sinc3

# Clock
create_clock -name clk_l -period 976.5625 [get_ports clk_l]
set_clock_uncertainty -setup 0.2 [get_clocks clk_l]
set_clock_uncertainty -hold 0.05 [get_clocks clk_l]

# Derate early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Modulator output, settled 30 ns after the rising edge
set_input_delay -clock clk_l -max 30 [get_ports dout]
set_input_delay -clock clk_l -min 0 [get_ports dout]

# Words are read on the rising edge after they change, with 100 ns kept for the reader
set_output_delay -clock clk_l -max 100 [get_ports {data[*] data_strobe data_ready}]
set_output_delay -clock clk_l -min 0 [get_ports {data[*] data_strobe data_ready}]

# en_l and rst_n are asynchronous to clk_l and clear every register through one gate. Their
# release is bounded to a tenth of the period, because it must reach every register before
# the synchroniser raises run two edges later. Removal is not checked.
set_input_delay -clock clk_l 0 [get_ports {en_l rst_n}]
set_max_delay -ignore_clock_latency 100 -from [get_ports {en_l rst_n}]
set_false_path -hold -from [get_ports {en_l rst_n}]
