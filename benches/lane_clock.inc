.subckt interpolator_source outp outn vdd params: delay=0

* The data interpolator's output at k = 8 at ss, where its swing is smallest: 0.15 Vppd about
* vdd - 0.14 V behind its 1.5 kohm loads. A sine stands in for the shaped edge, and it starts
* flat at its low peak, so the operating point holds clk low and the first rising zero
* crossing comes a quarter period after delay.
vsourcep vdd sourcep sin(0.14 -0.0375 8g {delay} 0 -90)
vsourcen vdd sourcen sin(0.14 0.0375 8g {delay} 0 -90)
rsourcep sourcep outp {1.5k*rscale}
rsourcen sourcen outn {1.5k*rscale}

.ends interpolator_source

.subckt demux_clock_input clk vdd vss

* the demux's 8-fin clock inverter, loaded by 30 gate fins in place of the 29 fins of latch
* clock gates and the divider input that it drives
ninvertup inverted clk vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
ninvertdown inverted clk vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nfanoutup fanout inverted vdd vdd pmos_lvt l=21n nfin=15 asej={15*918e-18} adej={15*918e-18} psej={15*122e-9} pdej={15*122e-9}
nfanoutdown fanout inverted vss vss nmos_lvt l=21n nfin=15 asej={15*918e-18} adej={15*918e-18} psej={15*122e-9} pdej={15*122e-9}

cwinverted inverted vss {cwire}
cwfanout fanout vss {cwire}

.ends demux_clock_input

.subckt clock_load inp inn reference clk vdd vss

* one clock's share of the lane: its data and error slicers on the ctle output and the demux
xdata inp inn clk data datab vdd vss slicer
xerror inp inn reference reference clk error errorb vdd vss slicer_ref
xdemux clk vdd vss demux_clock_input

cwdata data vss {cwire}
cwdatab datab vss {cwire}
cwerror error vss {cwire}
cwerrorb errorb vss {cwire}

.ends clock_load

.subckt lane_clock inp inn reference clk0 clk180 vdd vss params: delay=0

* clk_cmos from the interpolator's output, carrying the lane's clk180 load and the demux
* clock input on clk0, while the bench puts the slicers of clk0 on it itself
xsource sourcep sourcen vdd interpolator_source delay={delay}
xcmos sourcep sourcen clk0 clk180 vdd vss clk_cmos
xload180 inp inn reference clk180 vdd vss clock_load
xdemux0 clk0 vdd vss demux_clock_input

cwsourcep sourcep vss {cwire}
cwsourcen sourcen vss {cwire}
cwclk0 clk0 vss {cwire}
cwclk180 clk180 vss {cwire}

.ends lane_clock
