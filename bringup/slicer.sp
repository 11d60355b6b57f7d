* bring-up stand-in, behavioural
.subckt slicer inp inn clk q qb vdd vss
bdecide decide vss v = v(vdd,vss)*(0.5 + 0.5*tanh(v(inp,inn)/1m))
bclkb clkb vss v = v(vdd,vss) - v(clk,vss)
smaster decide master clkb vss slicer_switch
cmaster master vss 2f
ecopy copy vss master vss 1
sslave copy slave clk vss slicer_switch
cslave slave vss 2f
eout out vss slave vss 1
bnot outb vss v = v(vdd,vss) - v(slave,vss)
rout out q 1k
cout q vss 20f
routb outb qb 1k
coutb qb vss 20f
cinp inp vss 1f
cinn inn vss 1f
.model slicer_switch sw vt=0.35 vh=0.02 ron=1k roff=1e12
.ends slicer
