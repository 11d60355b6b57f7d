.subckt demux de do ee eo ms clk0 clk180 clkm rst
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ err15 err14 err13 err12 err11 err10 err9 err8 err7 err6 err5 err4 err3 err2 err1 err0
+ mon7 mon6 mon5 mon4 mon3 mon2 mon1 mon0 clk1g vdd vss

* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* local 8 GHz clocks
* each comes from the opposite phase through one inverter, so the retiming latches
* close within a gate delay of the slicers' decision
* 8 fins drive thirteen latches and the first divider
nclock8_up clock8 clk180 vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nclock8_down clock8 clk180 vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nclock8_b_up clock8_b clk0 vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nclock8_b_down clock8_b clk0 vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}

* even streams, flop on clk0 then a latch open while clk0 is low
* dynamic clocked inverters with 2-fin stacks, as in demux2
ndata_even_sample_up1 data_even_sample_up de vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_even_sample_up2 data_even_sampled clock8 data_even_sample_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_even_sample_down2 data_even_sampled clock8_b data_even_sample_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_even_sample_down1 data_even_sample_down de vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_even_pass_up1 data_even_pass_up data_even_sampled vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_even_pass_up2 data_even_passed clock8_b data_even_pass_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_even_pass_down2 data_even_passed clock8 data_even_pass_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_even_pass_down1 data_even_pass_down data_even_sampled vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_even_align_up1 data_even_align_up data_even_passed vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_even_align_up2 data_even_retimed clock8 data_even_align_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_even_align_down2 data_even_retimed clock8_b data_even_align_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_even_align_down1 data_even_align_down data_even_passed vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

nerror_even_sample_up1 error_even_sample_up ee vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_even_sample_up2 error_even_sampled clock8 error_even_sample_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_even_sample_down2 error_even_sampled clock8_b error_even_sample_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_even_sample_down1 error_even_sample_down ee vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_even_pass_up1 error_even_pass_up error_even_sampled vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_even_pass_up2 error_even_passed clock8_b error_even_pass_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_even_pass_down2 error_even_passed clock8 error_even_pass_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_even_pass_down1 error_even_pass_down error_even_sampled vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_even_align_up1 error_even_align_up error_even_passed vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_even_align_up2 error_even_retimed clock8 error_even_align_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_even_align_down2 error_even_retimed clock8_b error_even_align_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_even_align_down1 error_even_align_down error_even_passed vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

* odd streams, inverter then a flop on clk180
* the 2-fin input inverter gives the odd paths the even paths' three inversions
ndata_odd_input_up data_odd_input do vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_odd_input_down data_odd_input do vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_odd_sample_up1 data_odd_sample_up data_odd_input vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_odd_sample_up2 data_odd_sampled clock8_b data_odd_sample_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_odd_sample_down2 data_odd_sampled clock8 data_odd_sample_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_odd_sample_down1 data_odd_sample_down data_odd_input vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_odd_align_up1 data_odd_align_up data_odd_sampled vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_odd_align_up2 data_odd_retimed clock8 data_odd_align_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_odd_align_down2 data_odd_retimed clock8_b data_odd_align_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata_odd_align_down1 data_odd_align_down data_odd_sampled vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

nerror_odd_input_up error_odd_input eo vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_odd_input_down error_odd_input eo vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_odd_sample_up1 error_odd_sample_up error_odd_input vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_odd_sample_up2 error_odd_sampled clock8_b error_odd_sample_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_odd_sample_down2 error_odd_sampled clock8 error_odd_sample_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_odd_sample_down1 error_odd_sample_down error_odd_input vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_odd_align_up1 error_odd_align_up error_odd_sampled vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_odd_align_up2 error_odd_retimed clock8 error_odd_align_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_odd_align_down2 error_odd_retimed clock8_b error_odd_align_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerror_odd_align_down1 error_odd_align_down error_odd_sampled vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

* monitor stream
* ms moves at any phase of clk0, so the sampling latch can be caught mid-transition.
* Static latches regenerate such a sample for half a cycle before the pass latch
* closes and again before the align latch closes. A late decision only moves one
* monitor sample by a cycle, which an eye-scan count does not see. The scheme
* needs no phase information, so clkm is left unconnected.
* a 2-fin inverter complements ms like the other streams, and the latches have 2-fin
* input stacks and 1-fin keepers as in the divider
nmonitor_input_up monitor_input ms vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_input_down monitor_input ms vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_sample_in_up1 monitor_sample_in_up monitor_input vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_sample_in_up2 monitor_sample_store clock8 monitor_sample_in_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_sample_in_down2 monitor_sample_store clock8_b monitor_sample_in_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_sample_in_down1 monitor_sample_in_down monitor_input vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_sample_out_up monitor_sampled monitor_sample_store vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_sample_out_down monitor_sampled monitor_sample_store vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_sample_keep_up1 monitor_sample_keep_up monitor_sampled vdd vdd pmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmonitor_sample_keep_up2 monitor_sample_store clock8_b monitor_sample_keep_up vdd pmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmonitor_sample_keep_down2 monitor_sample_store clock8 monitor_sample_keep_down vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmonitor_sample_keep_down1 monitor_sample_keep_down monitor_sampled vss vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmonitor_pass_in_up1 monitor_pass_in_up monitor_sampled vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_pass_in_up2 monitor_pass_store clock8_b monitor_pass_in_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_pass_in_down2 monitor_pass_store clock8 monitor_pass_in_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_pass_in_down1 monitor_pass_in_down monitor_sampled vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_pass_out_up monitor_passed monitor_pass_store vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_pass_out_down monitor_passed monitor_pass_store vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_pass_keep_up1 monitor_pass_keep_up monitor_passed vdd vdd pmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmonitor_pass_keep_up2 monitor_pass_store clock8 monitor_pass_keep_up vdd pmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmonitor_pass_keep_down2 monitor_pass_store clock8_b monitor_pass_keep_down vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmonitor_pass_keep_down1 monitor_pass_keep_down monitor_passed vss vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmonitor_align_in_up1 monitor_align_in_up monitor_passed vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_align_in_up2 monitor_align_store clock8 monitor_align_in_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_align_in_down2 monitor_align_store clock8_b monitor_align_in_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_align_in_down1 monitor_align_in_down monitor_passed vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_align_out_up monitor_retimed monitor_align_store vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_align_out_down monitor_retimed monitor_align_store vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmonitor_align_keep_up1 monitor_align_keep_up monitor_retimed vdd vdd pmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmonitor_align_keep_up2 monitor_align_store clock8_b monitor_align_keep_up vdd pmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmonitor_align_keep_down2 monitor_align_store clock8 monitor_align_keep_down vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmonitor_align_keep_down1 monitor_align_keep_down monitor_retimed vss vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}

* dividers
* they toggle on clk0 and then on the falling edges of the 4 and 2 GHz clocks, half a bit
* away from the edges that move the data of the stage they clock
xdivider4 clock8 clock8_b rst divider4_q divider4_qb vdd vss div2
xdivider2 clock4_b clock4 rst divider2_q divider2_qb vdd vss div2
xdivider1 clock2_b clock2 rst divider1_q divider1_qb vdd vss div2

* clock buffers
* 8, 12 and 16 fins drive five, ten and twenty 1:2 stages, and 8 fins the root of the logic's clock
nclock4_up clock4 divider4_qb vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nclock4_down clock4 divider4_qb vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nclock4_b_up clock4_b divider4_q vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nclock4_b_down clock4_b divider4_q vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nclock2_up clock2 divider2_qb vdd vdd pmos_lvt l=21n nfin=12 asej={12*918e-18} adej={12*918e-18} psej={12*122e-9} pdej={12*122e-9}
nclock2_down clock2 divider2_qb vss vss nmos_lvt l=21n nfin=12 asej={12*918e-18} adej={12*918e-18} psej={12*122e-9} pdej={12*122e-9}
nclock2_b_up clock2_b divider2_q vdd vdd pmos_lvt l=21n nfin=12 asej={12*918e-18} adej={12*918e-18} psej={12*122e-9} pdej={12*122e-9}
nclock2_b_down clock2_b divider2_q vss vss nmos_lvt l=21n nfin=12 asej={12*918e-18} adej={12*918e-18} psej={12*122e-9} pdej={12*122e-9}
nclock1_up clock1 divider1_qb vdd vdd pmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
nclock1_down clock1 divider1_qb vss vss nmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
nclock1_b_up clock1_b divider1_q vdd vdd pmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
nclock1_b_down clock1_b divider1_q vss vss nmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
nclk1g_up clk1g clock1 vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nclk1g_down clk1g clock1 vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}

* data even tree
xdata_even_4g data_even_retimed clock4 clock4_b data_even_4g0 data_even_4g1 vdd vss demux2
xdata_even_2g0 data_even_4g0 clock2 clock2_b data_even_2g0 data_even_2g2 vdd vss demux2
xdata_even_2g1 data_even_4g1 clock2 clock2_b data_even_2g1 data_even_2g3 vdd vss demux2
xdata_even_1g0 data_even_2g0 clock1 clock1_b data_even_1g0 data_even_1g4 vdd vss demux2
xdata_even_1g1 data_even_2g1 clock1 clock1_b data_even_1g1 data_even_1g5 vdd vss demux2
xdata_even_1g2 data_even_2g2 clock1 clock1_b data_even_1g2 data_even_1g6 vdd vss demux2
xdata_even_1g3 data_even_2g3 clock1 clock1_b data_even_1g3 data_even_1g7 vdd vss demux2

* data odd tree
xdata_odd_4g data_odd_retimed clock4 clock4_b data_odd_4g0 data_odd_4g1 vdd vss demux2
xdata_odd_2g0 data_odd_4g0 clock2 clock2_b data_odd_2g0 data_odd_2g2 vdd vss demux2
xdata_odd_2g1 data_odd_4g1 clock2 clock2_b data_odd_2g1 data_odd_2g3 vdd vss demux2
xdata_odd_1g0 data_odd_2g0 clock1 clock1_b data_odd_1g0 data_odd_1g4 vdd vss demux2
xdata_odd_1g1 data_odd_2g1 clock1 clock1_b data_odd_1g1 data_odd_1g5 vdd vss demux2
xdata_odd_1g2 data_odd_2g2 clock1 clock1_b data_odd_1g2 data_odd_1g6 vdd vss demux2
xdata_odd_1g3 data_odd_2g3 clock1 clock1_b data_odd_1g3 data_odd_1g7 vdd vss demux2

* error even tree
xerror_even_4g error_even_retimed clock4 clock4_b error_even_4g0 error_even_4g1 vdd vss demux2
xerror_even_2g0 error_even_4g0 clock2 clock2_b error_even_2g0 error_even_2g2 vdd vss demux2
xerror_even_2g1 error_even_4g1 clock2 clock2_b error_even_2g1 error_even_2g3 vdd vss demux2
xerror_even_1g0 error_even_2g0 clock1 clock1_b error_even_1g0 error_even_1g4 vdd vss demux2
xerror_even_1g1 error_even_2g1 clock1 clock1_b error_even_1g1 error_even_1g5 vdd vss demux2
xerror_even_1g2 error_even_2g2 clock1 clock1_b error_even_1g2 error_even_1g6 vdd vss demux2
xerror_even_1g3 error_even_2g3 clock1 clock1_b error_even_1g3 error_even_1g7 vdd vss demux2

* error odd tree
xerror_odd_4g error_odd_retimed clock4 clock4_b error_odd_4g0 error_odd_4g1 vdd vss demux2
xerror_odd_2g0 error_odd_4g0 clock2 clock2_b error_odd_2g0 error_odd_2g2 vdd vss demux2
xerror_odd_2g1 error_odd_4g1 clock2 clock2_b error_odd_2g1 error_odd_2g3 vdd vss demux2
xerror_odd_1g0 error_odd_2g0 clock1 clock1_b error_odd_1g0 error_odd_1g4 vdd vss demux2
xerror_odd_1g1 error_odd_2g1 clock1 clock1_b error_odd_1g1 error_odd_1g5 vdd vss demux2
xerror_odd_1g2 error_odd_2g2 clock1 clock1_b error_odd_1g2 error_odd_1g6 vdd vss demux2
xerror_odd_1g3 error_odd_2g3 clock1 clock1_b error_odd_1g3 error_odd_1g7 vdd vss demux2

* monitor tree
xmonitor_4g monitor_retimed clock4 clock4_b monitor_4g0 monitor_4g1 vdd vss demux2
xmonitor_2g0 monitor_4g0 clock2 clock2_b monitor_2g0 monitor_2g2 vdd vss demux2
xmonitor_2g1 monitor_4g1 clock2 clock2_b monitor_2g1 monitor_2g3 vdd vss demux2
xmonitor_1g0 monitor_2g0 clock1 clock1_b monitor_1g0 monitor_1g4 vdd vss demux2
xmonitor_1g1 monitor_2g1 clock1 clock1_b monitor_1g1 monitor_1g5 vdd vss demux2
xmonitor_1g2 monitor_2g2 clock1 clock1_b monitor_1g2 monitor_1g6 vdd vss demux2
xmonitor_1g3 monitor_2g3 clock1 clock1_b monitor_1g3 monitor_1g7 vdd vss demux2

* outputs
* the trees carry complemented bits, so one 2-fin inverter drives each logic input
ndata0_out_up data0 data_even_1g0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata0_out_down data0 data_even_1g0 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata1_out_up data1 data_odd_1g0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata1_out_down data1 data_odd_1g0 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata2_out_up data2 data_even_1g1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata2_out_down data2 data_even_1g1 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata3_out_up data3 data_odd_1g1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata3_out_down data3 data_odd_1g1 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata4_out_up data4 data_even_1g2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata4_out_down data4 data_even_1g2 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata5_out_up data5 data_odd_1g2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata5_out_down data5 data_odd_1g2 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata6_out_up data6 data_even_1g3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata6_out_down data6 data_even_1g3 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata7_out_up data7 data_odd_1g3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata7_out_down data7 data_odd_1g3 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata8_out_up data8 data_even_1g4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata8_out_down data8 data_even_1g4 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata9_out_up data9 data_odd_1g4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata9_out_down data9 data_odd_1g4 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata10_out_up data10 data_even_1g5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata10_out_down data10 data_even_1g5 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata11_out_up data11 data_odd_1g5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata11_out_down data11 data_odd_1g5 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata12_out_up data12 data_even_1g6 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata12_out_down data12 data_even_1g6 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata13_out_up data13 data_odd_1g6 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata13_out_down data13 data_odd_1g6 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata14_out_up data14 data_even_1g7 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata14_out_down data14 data_even_1g7 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata15_out_up data15 data_odd_1g7 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndata15_out_down data15 data_odd_1g7 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr0_out_up err0 error_even_1g0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr0_out_down err0 error_even_1g0 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr1_out_up err1 error_odd_1g0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr1_out_down err1 error_odd_1g0 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr2_out_up err2 error_even_1g1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr2_out_down err2 error_even_1g1 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr3_out_up err3 error_odd_1g1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr3_out_down err3 error_odd_1g1 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr4_out_up err4 error_even_1g2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr4_out_down err4 error_even_1g2 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr5_out_up err5 error_odd_1g2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr5_out_down err5 error_odd_1g2 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr6_out_up err6 error_even_1g3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr6_out_down err6 error_even_1g3 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr7_out_up err7 error_odd_1g3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr7_out_down err7 error_odd_1g3 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr8_out_up err8 error_even_1g4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr8_out_down err8 error_even_1g4 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr9_out_up err9 error_odd_1g4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr9_out_down err9 error_odd_1g4 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr10_out_up err10 error_even_1g5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr10_out_down err10 error_even_1g5 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr11_out_up err11 error_odd_1g5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr11_out_down err11 error_odd_1g5 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr12_out_up err12 error_even_1g6 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr12_out_down err12 error_even_1g6 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr13_out_up err13 error_odd_1g6 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr13_out_down err13 error_odd_1g6 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr14_out_up err14 error_even_1g7 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr14_out_down err14 error_even_1g7 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr15_out_up err15 error_odd_1g7 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nerr15_out_down err15 error_odd_1g7 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon0_out_up mon0 monitor_1g0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon0_out_down mon0 monitor_1g0 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon1_out_up mon1 monitor_1g1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon1_out_down mon1 monitor_1g1 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon2_out_up mon2 monitor_1g2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon2_out_down mon2 monitor_1g2 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon3_out_up mon3 monitor_1g3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon3_out_down mon3 monitor_1g3 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon4_out_up mon4 monitor_1g4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon4_out_down mon4 monitor_1g4 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon5_out_up mon5 monitor_1g5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon5_out_down mon5 monitor_1g5 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon6_out_up mon6 monitor_1g6 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon6_out_down mon6 monitor_1g6 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon7_out_up mon7 monitor_1g7 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmon7_out_down mon7 monitor_1g7 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

cwire_clock8 clock8 vss {cwire}
cwire_clock8_b clock8_b vss {cwire}
cwire_data_even_sample_up data_even_sample_up vss {cwire}
cwire_data_even_sample_down data_even_sample_down vss {cwire}
cwire_data_even_sampled data_even_sampled vss {cwire}
cwire_data_even_pass_up data_even_pass_up vss {cwire}
cwire_data_even_pass_down data_even_pass_down vss {cwire}
cwire_data_even_passed data_even_passed vss {cwire}
cwire_data_even_align_up data_even_align_up vss {cwire}
cwire_data_even_align_down data_even_align_down vss {cwire}
cwire_data_even_retimed data_even_retimed vss {cwire}
cwire_error_even_sample_up error_even_sample_up vss {cwire}
cwire_error_even_sample_down error_even_sample_down vss {cwire}
cwire_error_even_sampled error_even_sampled vss {cwire}
cwire_error_even_pass_up error_even_pass_up vss {cwire}
cwire_error_even_pass_down error_even_pass_down vss {cwire}
cwire_error_even_passed error_even_passed vss {cwire}
cwire_error_even_align_up error_even_align_up vss {cwire}
cwire_error_even_align_down error_even_align_down vss {cwire}
cwire_error_even_retimed error_even_retimed vss {cwire}
cwire_data_odd_input data_odd_input vss {cwire}
cwire_data_odd_sample_up data_odd_sample_up vss {cwire}
cwire_data_odd_sample_down data_odd_sample_down vss {cwire}
cwire_data_odd_sampled data_odd_sampled vss {cwire}
cwire_data_odd_align_up data_odd_align_up vss {cwire}
cwire_data_odd_align_down data_odd_align_down vss {cwire}
cwire_data_odd_retimed data_odd_retimed vss {cwire}
cwire_error_odd_input error_odd_input vss {cwire}
cwire_error_odd_sample_up error_odd_sample_up vss {cwire}
cwire_error_odd_sample_down error_odd_sample_down vss {cwire}
cwire_error_odd_sampled error_odd_sampled vss {cwire}
cwire_error_odd_align_up error_odd_align_up vss {cwire}
cwire_error_odd_align_down error_odd_align_down vss {cwire}
cwire_error_odd_retimed error_odd_retimed vss {cwire}
cwire_monitor_input monitor_input vss {cwire}
cwire_monitor_sample_in_up monitor_sample_in_up vss {cwire}
cwire_monitor_sample_in_down monitor_sample_in_down vss {cwire}
cwire_monitor_sample_store monitor_sample_store vss {cwire}
cwire_monitor_sample_keep_up monitor_sample_keep_up vss {cwire}
cwire_monitor_sample_keep_down monitor_sample_keep_down vss {cwire}
cwire_monitor_sampled monitor_sampled vss {cwire}
cwire_monitor_pass_in_up monitor_pass_in_up vss {cwire}
cwire_monitor_pass_in_down monitor_pass_in_down vss {cwire}
cwire_monitor_pass_store monitor_pass_store vss {cwire}
cwire_monitor_pass_keep_up monitor_pass_keep_up vss {cwire}
cwire_monitor_pass_keep_down monitor_pass_keep_down vss {cwire}
cwire_monitor_passed monitor_passed vss {cwire}
cwire_monitor_align_in_up monitor_align_in_up vss {cwire}
cwire_monitor_align_in_down monitor_align_in_down vss {cwire}
cwire_monitor_align_store monitor_align_store vss {cwire}
cwire_monitor_align_keep_up monitor_align_keep_up vss {cwire}
cwire_monitor_align_keep_down monitor_align_keep_down vss {cwire}
cwire_monitor_retimed monitor_retimed vss {cwire}
cwire_divider4_q divider4_q vss {cwire}
cwire_divider4_qb divider4_qb vss {cwire}
cwire_divider2_q divider2_q vss {cwire}
cwire_divider2_qb divider2_qb vss {cwire}
cwire_divider1_q divider1_q vss {cwire}
cwire_divider1_qb divider1_qb vss {cwire}
cwire_clock4 clock4 vss {cwire}
cwire_clock4_b clock4_b vss {cwire}
cwire_clock2 clock2 vss {cwire}
cwire_clock2_b clock2_b vss {cwire}
cwire_clock1 clock1 vss {cwire}
cwire_clock1_b clock1_b vss {cwire}
cwire_data_even_4g0 data_even_4g0 vss {cwire}
cwire_data_even_4g1 data_even_4g1 vss {cwire}
cwire_data_even_2g0 data_even_2g0 vss {cwire}
cwire_data_even_2g2 data_even_2g2 vss {cwire}
cwire_data_even_2g1 data_even_2g1 vss {cwire}
cwire_data_even_2g3 data_even_2g3 vss {cwire}
cwire_data_even_1g0 data_even_1g0 vss {cwire}
cwire_data_even_1g4 data_even_1g4 vss {cwire}
cwire_data_even_1g1 data_even_1g1 vss {cwire}
cwire_data_even_1g5 data_even_1g5 vss {cwire}
cwire_data_even_1g2 data_even_1g2 vss {cwire}
cwire_data_even_1g6 data_even_1g6 vss {cwire}
cwire_data_even_1g3 data_even_1g3 vss {cwire}
cwire_data_even_1g7 data_even_1g7 vss {cwire}
cwire_data_odd_4g0 data_odd_4g0 vss {cwire}
cwire_data_odd_4g1 data_odd_4g1 vss {cwire}
cwire_data_odd_2g0 data_odd_2g0 vss {cwire}
cwire_data_odd_2g2 data_odd_2g2 vss {cwire}
cwire_data_odd_2g1 data_odd_2g1 vss {cwire}
cwire_data_odd_2g3 data_odd_2g3 vss {cwire}
cwire_data_odd_1g0 data_odd_1g0 vss {cwire}
cwire_data_odd_1g4 data_odd_1g4 vss {cwire}
cwire_data_odd_1g1 data_odd_1g1 vss {cwire}
cwire_data_odd_1g5 data_odd_1g5 vss {cwire}
cwire_data_odd_1g2 data_odd_1g2 vss {cwire}
cwire_data_odd_1g6 data_odd_1g6 vss {cwire}
cwire_data_odd_1g3 data_odd_1g3 vss {cwire}
cwire_data_odd_1g7 data_odd_1g7 vss {cwire}
cwire_error_even_4g0 error_even_4g0 vss {cwire}
cwire_error_even_4g1 error_even_4g1 vss {cwire}
cwire_error_even_2g0 error_even_2g0 vss {cwire}
cwire_error_even_2g2 error_even_2g2 vss {cwire}
cwire_error_even_2g1 error_even_2g1 vss {cwire}
cwire_error_even_2g3 error_even_2g3 vss {cwire}
cwire_error_even_1g0 error_even_1g0 vss {cwire}
cwire_error_even_1g4 error_even_1g4 vss {cwire}
cwire_error_even_1g1 error_even_1g1 vss {cwire}
cwire_error_even_1g5 error_even_1g5 vss {cwire}
cwire_error_even_1g2 error_even_1g2 vss {cwire}
cwire_error_even_1g6 error_even_1g6 vss {cwire}
cwire_error_even_1g3 error_even_1g3 vss {cwire}
cwire_error_even_1g7 error_even_1g7 vss {cwire}
cwire_error_odd_4g0 error_odd_4g0 vss {cwire}
cwire_error_odd_4g1 error_odd_4g1 vss {cwire}
cwire_error_odd_2g0 error_odd_2g0 vss {cwire}
cwire_error_odd_2g2 error_odd_2g2 vss {cwire}
cwire_error_odd_2g1 error_odd_2g1 vss {cwire}
cwire_error_odd_2g3 error_odd_2g3 vss {cwire}
cwire_error_odd_1g0 error_odd_1g0 vss {cwire}
cwire_error_odd_1g4 error_odd_1g4 vss {cwire}
cwire_error_odd_1g1 error_odd_1g1 vss {cwire}
cwire_error_odd_1g5 error_odd_1g5 vss {cwire}
cwire_error_odd_1g2 error_odd_1g2 vss {cwire}
cwire_error_odd_1g6 error_odd_1g6 vss {cwire}
cwire_error_odd_1g3 error_odd_1g3 vss {cwire}
cwire_error_odd_1g7 error_odd_1g7 vss {cwire}
cwire_monitor_4g0 monitor_4g0 vss {cwire}
cwire_monitor_4g1 monitor_4g1 vss {cwire}
cwire_monitor_2g0 monitor_2g0 vss {cwire}
cwire_monitor_2g2 monitor_2g2 vss {cwire}
cwire_monitor_2g1 monitor_2g1 vss {cwire}
cwire_monitor_2g3 monitor_2g3 vss {cwire}
cwire_monitor_1g0 monitor_1g0 vss {cwire}
cwire_monitor_1g4 monitor_1g4 vss {cwire}
cwire_monitor_1g1 monitor_1g1 vss {cwire}
cwire_monitor_1g5 monitor_1g5 vss {cwire}
cwire_monitor_1g2 monitor_1g2 vss {cwire}
cwire_monitor_1g6 monitor_1g6 vss {cwire}
cwire_monitor_1g3 monitor_1g3 vss {cwire}
cwire_monitor_1g7 monitor_1g7 vss {cwire}

.ends demux
