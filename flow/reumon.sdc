create_clock -name clk1g -period 1000 -waveform {0 500} [get_ports clk1g]

# setup covers the recovered clock's jitter and its phase steps of up to 2 ps a cycle, hold the jitter alone
set_clock_uncertainty -setup 50 [get_clocks clk1g]
set_clock_uncertainty -hold 15 [get_clocks clk1g]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# the liberty tables end at 320 ps
set_max_transition 320 [current_design]
set_max_transition -clock_path 60 [get_clocks clk1g]

# drivers and loads
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports clk1g]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# The demux and the slice's code inputs sit on clk1g ahead of this block's tree, so their budgets count
# from the port. The bus master is taken to sit on this block's tree, so its budgets count from the
# mean clock arrival at the registers.
source /opt/signoff/sdc.tcl
set bus_clock [at_mean_arrival clk1g]

# demux words, launched on the falling edge of clk1g at the slice. In the transistor demux runs of the
# model and lane benches in the sign-off of 8249240 (three words of 40 bits a run), the words moved at
# most 24.5 ps after that edge at ss_0v665_125c and at least 0.3 ps before it at ff_0v735_m40c, both
# with doubled wire loads. -max and -min add 15 and 10 ps to those.
set words [get_ports {data[*] err[*] mon[*]}]
set_input_delay -clock clk1g -clock_fall -max 40 $words
set_input_delay -clock clk1g -clock_fall -min -10 $words

# register bus, with a quarter cycle for the master's clock to output and route each way
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready}]
set_input_delay {*}$bus_clock -max 250 $bus_inputs
set_input_delay {*}$bus_clock -min 20 $bus_inputs
set_output_delay {*}$bus_clock -max 250 $bus_outputs
set_output_delay {*}$bus_clock -min 0 $bus_outputs

# codes to the slice, which takes them on the next rising edge of clk1g with 200 ps for route and setup
set codes [get_ports {pi_code[*] mon_code[*] dlev[*] mlev[*] boost[*]}]
set_output_delay -clock clk1g -max 200 $codes
set_output_delay -clock clk1g -min 0 $codes

# reset release
set synchroniser [get_cells {u_reset_sync.stages*}]
set_input_delay -clock clk1g 0 [get_ports rst]

# rst is asynchronous. In the same demux runs clk1g first rose 1095 ps after rst fell at ff_0v735_m40c,
# at most one 125 ps clk0 cycle sooner at another phase, so the synchroniser is released well before.
set_max_delay -ignore_clock_latency 500 -from [get_ports rst] -to $synchroniser

# the synchroniser takes the release at any phase
set_false_path -hold -from [get_ports rst] -to $synchroniser

# registers that load only on cycles where enable_toggle's output is high
set enabled_side {
    u_word_capture
    u_sample_counts
    u_cdr_loop
    u_dlev_loop
    u_lock_detector
    u_training_sequencer
    u_eye_scan
    u_prbs_checker
    u_register_block
}
set enabled_registers {}
foreach instance $enabled_side {
    set registers [get_cells -quiet $instance.*]
    if {![llength $registers]} {
        error "$instance in enabled_side holds no register in this netlist"
    }
    lappend enabled_registers {*}$registers
}

# an enabled register launches on one enabled edge and is read on the next, two cycles later
set_multicycle_path -setup 2 -from $enabled_registers -to $enabled_registers

# hold stays at the launch edge
set_multicycle_path -hold 1 -from $enabled_registers -to $enabled_registers
