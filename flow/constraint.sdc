current_design trim_search

# The production tester clocks the search at 10 MHz.
set clk_period 100.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# rst_n is asserted asynchronously, but the tester releases it on its own
# clock edge, so it keeps its input delay and recovery and removal are timed.
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
