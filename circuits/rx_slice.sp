.include circuits/ctle.sp
.include circuits/demux.sp

.subckt rx_slice padp padn ckip ckin ckqp ckqn iref rst boost2 boost1 boost0
+ pi_code5 pi_code4 pi_code3 pi_code2 pi_code1 pi_code0
+ mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0
+ dlev4 dlev3 dlev2 dlev1 dlev0 mlev4 mlev3 mlev2 mlev1 mlev0
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ err15 err14 err13 err12 err11 err10 err9 err8 err7 err6 err5 err4 err3 err2 err1 err0
+ mon7 mon6 mon5 mon4 mon3 mon2 mon1 mon0 clk1g vdd vss

xbias iref nbias vdd vss bias

* front end
xterm padp padn termp termn vdd vss rx_term
xctle termp termn eqp eqn boost2 boost1 boost0 nbias vdd vss ctle

* data slicers
xdata_even eqp eqn clk0 de deb vdd vss slicer
xdata_odd eqp eqn clk180 do dob vdd vss slicer

* error slicers at +dlev
xdlev dlev4 dlev3 dlev2 dlev1 dlev0 dlevp dlevn vdd vss ref_dac low=0 high=0.15
xerror_even eqp eqn dlevp dlevn clk0 ee eeb vdd vss slicer_ref
xerror_odd eqp eqn dlevp dlevn clk180 eo eob vdd vss slicer_ref

* monitor slicer
* its reference pair is 2.5 times the signal pair, which stretches the 80 mV DAC by a
* threshold gain of 2.7 to 3.1 from ss to ff. At ss that reaches 205 mV, which less three
* sigma of the monitor's offset (33 mV) still clears the largest data level over all
* phases (160 mV).
xmlev mlev4 mlev3 mlev2 mlev1 mlev0 mlevp mlevn vdd vss ref_dac low=-0.08 high=0.08
xmonitor eqp eqn mlevp mlevn clkm ms msb vdd vss slicer_ref refratio=2.5

* clocks
xclk_rx ckip ckin ckqp ckqn clkip clkin clkqp clkqn nbias vdd vss clk_rx
xpi_data clkip clkin clkqp clkqn pi_code5 pi_code4 pi_code3 pi_code2 pi_code1 pi_code0 pidatap pidatan nbias vdd vss pi
xcmos_data pidatap pidatan clk0 clk180 vdd vss clk_cmos
xpi_monitor clkip clkin clkqp clkqn mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0 pimonp pimonn nbias vdd vss pi
xcmos_monitor pimonp pimonn clkm clkmb vdd vss clk_cmos

* demux
xdemux de do ee eo ms clk0 clk180 clkm rst
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ err15 err14 err13 err12 err11 err10 err9 err8 err7 err6 err5 err4 err3 err2 err1 err0
+ mon7 mon6 mon5 mon4 mon3 mon2 mon1 mon0 clk1g vdd vss demux

* wire loads
cwnbias nbias vss {cwire}
cwtermp termp vss {cwire}
cwtermn termn vss {cwire}
cweqp eqp vss {cwire}
cweqn eqn vss {cwire}
cwclk0 clk0 vss {cwire}
cwclk180 clk180 vss {cwire}
cwde de vss {cwire}
cwdeb deb vss {cwire}
cwdo do vss {cwire}
cwdob dob vss {cwire}
cwdlevp dlevp vss {cwire}
cwdlevn dlevn vss {cwire}
cwee ee vss {cwire}
cweeb eeb vss {cwire}
cweo eo vss {cwire}
cweob eob vss {cwire}
cwmlevp mlevp vss {cwire}
cwmlevn mlevn vss {cwire}
cwms ms vss {cwire}
cwmsb msb vss {cwire}
cwclkm clkm vss {cwire}
cwclkmb clkmb vss {cwire}
cwclkip clkip vss {cwire}
cwclkin clkin vss {cwire}
cwclkqp clkqp vss {cwire}
cwclkqn clkqn vss {cwire}
cwpidatap pidatap vss {cwire}
cwpidatan pidatan vss {cwire}
cwpimonp pimonp vss {cwire}
cwpimonn pimonn vss {cwire}

.ends rx_slice
