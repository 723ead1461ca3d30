current_design trim_reg

set clk_period 20.0
set io_fraction 0.2

# SERIAL CLOCK
create_clock -name sclk -period $clk_period [get_ports sclk]

# PORTS
set inputs [get_ports {sdata load rst_n}]
set_input_delay [expr {$clk_period * $io_fraction}] -clock sclk $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock sclk [all_outputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
