* bring-up stand-in, behavioural
.subckt clk_cmos inp inn clk clkb vdd vss
bdrive drive vss v = v(vdd,vss)*(0.5 + 0.5*tanh(v(inp,inn)/0.03))
bdriveb driveb vss v = v(vdd,vss) - v(drive,vss)
rclk drive clk 500
cclk clk vss 10f
rclkb driveb clkb 500
cclkb clkb vss 10f
.ends clk_cmos
