current_design tap_ctrl

set clk_period 6.4
create_clock -name clk -period $clk_period [get_ports clk]

# ports
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [get_ports {enable range_req rst_n}]
set_output_delay $io_delay -clock clk [get_ports {range settle hold}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {enable range_req rst_n}]
set_load 0.01 [get_ports {range settle hold}]

# derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95
