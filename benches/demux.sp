demux bench: PRBS-7 streams at 8 Gb/s through the latch tree to 16-bit words at 1 GHz
.param cwire={0.15f*wire}
.include circuits/demux.sp
.include benches/demux_pattern.inc

* supplies
* both ramp up from zero because the dividers' operating point fails to converge at ff
vdemux vdd_demux 0 pwl(0 0 100p {vdd})
vbench vdd_bench 0 pwl(0 0 100p {vdd})

.subckt driver in out vdd fins=4
nup out in vdd vdd pmos_lvt l=21n nfin={fins} asej={fins*918e-18} adej={fins*918e-18} psej={fins*122e-9} pdej={fins*122e-9}
ndown out in 0 0 nmos_lvt l=21n nfin={fins} asej={fins*918e-18} adej={fins*918e-18} psej={fins*122e-9} pdej={fins*122e-9}
.ends driver

* a 2-fin gate stands for each flop input of the logic
.subckt logic_input in out vdd
nup out in vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ndown out in 0 0 nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
.ends logic_input

* clock drivers, two stages from each source
xclock0_stage clock0_source clock0_inverted vdd_bench driver fins=4
xclock0 clock0_inverted clk0 vdd_bench driver fins=16
xclock180_stage clock180_source clock180_inverted vdd_bench driver fins=4
xclock180 clock180_inverted clk180 vdd_bench driver fins=16
xmonitor_clock_stage monitor_clock_source monitor_clock_inverted vdd_bench driver fins=4
xmonitor_clock monitor_clock_inverted clkm vdd_bench driver fins=16

* slicer outputs and reset
* 4-fin inverters stand for the slicers' output stages
xdata_even data_even_source de vdd_bench driver fins=4
xdata_odd data_odd_source do vdd_bench driver fins=4
xerror_even error_even_source ee vdd_bench driver fins=4
xerror_odd error_odd_source eo vdd_bench driver fins=4
xmonitor monitor_source ms vdd_bench driver fins=4
xreset reset_source rst vdd_bench driver fins=4

xdemux de do ee eo ms clk0 clk180 clkm rst
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ err15 err14 err13 err12 err11 err10 err9 err8 err7 err6 err5 err4 err3 err2 err1 err0
+ mon7 mon6 mon5 mon4 mon3 mon2 mon1 mon0 clk1g vdd_demux 0 demux

* loads
xload_data0 data0 load_data0 vdd_bench logic_input
xload_data1 data1 load_data1 vdd_bench logic_input
xload_data2 data2 load_data2 vdd_bench logic_input
xload_data3 data3 load_data3 vdd_bench logic_input
xload_data4 data4 load_data4 vdd_bench logic_input
xload_data5 data5 load_data5 vdd_bench logic_input
xload_data6 data6 load_data6 vdd_bench logic_input
xload_data7 data7 load_data7 vdd_bench logic_input
xload_data8 data8 load_data8 vdd_bench logic_input
xload_data9 data9 load_data9 vdd_bench logic_input
xload_data10 data10 load_data10 vdd_bench logic_input
xload_data11 data11 load_data11 vdd_bench logic_input
xload_data12 data12 load_data12 vdd_bench logic_input
xload_data13 data13 load_data13 vdd_bench logic_input
xload_data14 data14 load_data14 vdd_bench logic_input
xload_data15 data15 load_data15 vdd_bench logic_input
xload_err0 err0 load_err0 vdd_bench logic_input
xload_err1 err1 load_err1 vdd_bench logic_input
xload_err2 err2 load_err2 vdd_bench logic_input
xload_err3 err3 load_err3 vdd_bench logic_input
xload_err4 err4 load_err4 vdd_bench logic_input
xload_err5 err5 load_err5 vdd_bench logic_input
xload_err6 err6 load_err6 vdd_bench logic_input
xload_err7 err7 load_err7 vdd_bench logic_input
xload_err8 err8 load_err8 vdd_bench logic_input
xload_err9 err9 load_err9 vdd_bench logic_input
xload_err10 err10 load_err10 vdd_bench logic_input
xload_err11 err11 load_err11 vdd_bench logic_input
xload_err12 err12 load_err12 vdd_bench logic_input
xload_err13 err13 load_err13 vdd_bench logic_input
xload_err14 err14 load_err14 vdd_bench logic_input
xload_err15 err15 load_err15 vdd_bench logic_input
xload_mon0 mon0 load_mon0 vdd_bench logic_input
xload_mon1 mon1 load_mon1 vdd_bench logic_input
xload_mon2 mon2 load_mon2 vdd_bench logic_input
xload_mon3 mon3 load_mon3 vdd_bench logic_input
xload_mon4 mon4 load_mon4 vdd_bench logic_input
xload_mon5 mon5 load_mon5 vdd_bench logic_input
xload_mon6 mon6 load_mon6 vdd_bench logic_input
xload_mon7 mon7 load_mon7 vdd_bench logic_input
* 8 fins stand for the root of the logic's clock tree
xload_clk1g clk1g load_clk1g vdd_bench driver fins=8

cwire_data0 data0 0 {cwire}
cwire_data1 data1 0 {cwire}
cwire_data2 data2 0 {cwire}
cwire_data3 data3 0 {cwire}
cwire_data4 data4 0 {cwire}
cwire_data5 data5 0 {cwire}
cwire_data6 data6 0 {cwire}
cwire_data7 data7 0 {cwire}
cwire_data8 data8 0 {cwire}
cwire_data9 data9 0 {cwire}
cwire_data10 data10 0 {cwire}
cwire_data11 data11 0 {cwire}
cwire_data12 data12 0 {cwire}
cwire_data13 data13 0 {cwire}
cwire_data14 data14 0 {cwire}
cwire_data15 data15 0 {cwire}
cwire_err0 err0 0 {cwire}
cwire_err1 err1 0 {cwire}
cwire_err2 err2 0 {cwire}
cwire_err3 err3 0 {cwire}
cwire_err4 err4 0 {cwire}
cwire_err5 err5 0 {cwire}
cwire_err6 err6 0 {cwire}
cwire_err7 err7 0 {cwire}
cwire_err8 err8 0 {cwire}
cwire_err9 err9 0 {cwire}
cwire_err10 err10 0 {cwire}
cwire_err11 err11 0 {cwire}
cwire_err12 err12 0 {cwire}
cwire_err13 err13 0 {cwire}
cwire_err14 err14 0 {cwire}
cwire_err15 err15 0 {cwire}
cwire_mon0 mon0 0 {cwire}
cwire_mon1 mon1 0 {cwire}
cwire_mon2 mon2 0 {cwire}
cwire_mon3 mon3 0 {cwire}
cwire_mon4 mon4 0 {cwire}
cwire_mon5 mon5 0 {cwire}
cwire_mon6 mon6 0 {cwire}
cwire_mon7 mon7 0 {cwire}
cwire_de de 0 {cwire}
cwire_do do 0 {cwire}
cwire_ee ee 0 {cwire}
cwire_eo eo 0 {cwire}
cwire_ms ms 0 {cwire}
cwire_clk0 clk0 0 {cwire}
cwire_clk180 clk180 0 {cwire}
cwire_clkm clkm 0 {cwire}
cwire_rst rst 0 {cwire}
cwire_clk1g clk1g 0 {cwire}

.save clk1g de rst vdd_demux i(vdemux)
.save data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 err0 err1 err2 err3 err4 err5 err6 err7 err8 err9 err10 err11 err12 err13 err14 err15 mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7
* The step is held to 1 ps. With 5 ps the solution turned to NaN at an inverter edge and
* the run stopped with a time step too small.
.option interp
.tran 1p {stop_time} 0 1p

.control
run
set wr_singlescale
set wr_vecnames
wrdata demux.txt clk1g de rst vdd_demux i(vdemux) data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 err0 err1 err2 err3 err4 err5 err6 err7 err8 err9 err10 err11 err12 err13 err14 err15 mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7
.endc

.end
