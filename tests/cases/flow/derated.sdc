create_clock -name clk1g -period 1000 [get_ports clk1g]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
