create_clock -name clk1g -period 1000 [get_ports clk1g]
# set_timing_derate -late 1.05
