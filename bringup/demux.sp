* bring-up stand-in, behavioural
.subckt bringup_flop d clk clkb q rst vdd vss
einput input vss d vss 1
smaster input master clkb vss bringup_switch
cmaster master vss 2f
ecopy copy vss master vss 1
sslave copy slave clk vss bringup_switch
cslave slave vss 2f
sclearm master vss rst vss bringup_clear
sclears slave vss rst vss bringup_clear
eout out vss slave vss 1
rout out q 500
cout q vss 5f
.ends bringup_flop
.model bringup_switch sw vt=0.35 vh=0.02 ron=1k roff=1e12
.model bringup_clear sw vt=0.35 vh=0.02 ron=10 roff=1e12

.subckt demux de do ee eo ms clk0 clk180 clkm rst
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ err15 err14 err13 err12 err11 err10 err9 err8 err7 err6 err5 err4 err3 err2 err1 err0
+ mon7 mon6 mon5 mon4 mon3 mon2 mon1 mon0 clk1g vdd vss
bclk0b clk0b vss v = v(vdd,vss) - v(clk0,vss)
vlow low vss 0
bt1 t1 vss v = v(vdd,vss) - v(q1,vss)
xdiv1 t1 clk0 clk0b q1 rst vdd vss bringup_flop
bq1b q1b vss v = v(vdd,vss) - v(q1,vss)
bt2 t2 vss v = v(vdd,vss) - v(q2,vss)
xdiv2 t2 q1 q1b q2 rst vdd vss bringup_flop
bq2b q2b vss v = v(vdd,vss) - v(q2,vss)
bt3 t3 vss v = v(vdd,vss) - v(q3,vss)
xdiv3 t3 q2 q2b q3 rst vdd vss bringup_flop
eclk1g clk1g vss q3 vss 1
bload load vss v = v(vdd,vss) - v(q3,vss)
ede0 des0 vss de vss 1
xde0 des0 clk0 clk0b des1 low vdd vss bringup_flop
xde1 des1 clk0 clk0b des2 low vdd vss bringup_flop
xde2 des2 clk0 clk0b des3 low vdd vss bringup_flop
xde3 des3 clk0 clk0b des4 low vdd vss bringup_flop
xde4 des4 clk0 clk0b des5 low vdd vss bringup_flop
xde5 des5 clk0 clk0b des6 low vdd vss bringup_flop
xde6 des6 clk0 clk0b des7 low vdd vss bringup_flop
xde7 des7 clk0 clk0b des8 low vdd vss bringup_flop
edo0 dos0 vss do vss 1
xdo0 dos0 clk0 clk0b dos1 low vdd vss bringup_flop
xdo1 dos1 clk0 clk0b dos2 low vdd vss bringup_flop
xdo2 dos2 clk0 clk0b dos3 low vdd vss bringup_flop
xdo3 dos3 clk0 clk0b dos4 low vdd vss bringup_flop
xdo4 dos4 clk0 clk0b dos5 low vdd vss bringup_flop
xdo5 dos5 clk0 clk0b dos6 low vdd vss bringup_flop
xdo6 dos6 clk0 clk0b dos7 low vdd vss bringup_flop
xdo7 dos7 clk0 clk0b dos8 low vdd vss bringup_flop
eee0 ees0 vss ee vss 1
xee0 ees0 clk0 clk0b ees1 low vdd vss bringup_flop
xee1 ees1 clk0 clk0b ees2 low vdd vss bringup_flop
xee2 ees2 clk0 clk0b ees3 low vdd vss bringup_flop
xee3 ees3 clk0 clk0b ees4 low vdd vss bringup_flop
xee4 ees4 clk0 clk0b ees5 low vdd vss bringup_flop
xee5 ees5 clk0 clk0b ees6 low vdd vss bringup_flop
xee6 ees6 clk0 clk0b ees7 low vdd vss bringup_flop
xee7 ees7 clk0 clk0b ees8 low vdd vss bringup_flop
eeo0 eos0 vss eo vss 1
xeo0 eos0 clk0 clk0b eos1 low vdd vss bringup_flop
xeo1 eos1 clk0 clk0b eos2 low vdd vss bringup_flop
xeo2 eos2 clk0 clk0b eos3 low vdd vss bringup_flop
xeo3 eos3 clk0 clk0b eos4 low vdd vss bringup_flop
xeo4 eos4 clk0 clk0b eos5 low vdd vss bringup_flop
xeo5 eos5 clk0 clk0b eos6 low vdd vss bringup_flop
xeo6 eos6 clk0 clk0b eos7 low vdd vss bringup_flop
xeo7 eos7 clk0 clk0b eos8 low vdd vss bringup_flop
ems0 mss0 vss ms vss 1
xms0 mss0 clk0 clk0b mss1 low vdd vss bringup_flop
xms1 mss1 clk0 clk0b mss2 low vdd vss bringup_flop
xms2 mss2 clk0 clk0b mss3 low vdd vss bringup_flop
xms3 mss3 clk0 clk0b mss4 low vdd vss bringup_flop
xms4 mss4 clk0 clk0b mss5 low vdd vss bringup_flop
xms5 mss5 clk0 clk0b mss6 low vdd vss bringup_flop
xms6 mss6 clk0 clk0b mss7 low vdd vss bringup_flop
xms7 mss7 clk0 clk0b mss8 low vdd vss bringup_flop
xdata0 des8 load q3 data0 low vdd vss bringup_flop
xdata1 dos8 load q3 data1 low vdd vss bringup_flop
xerr0 ees8 load q3 err0 low vdd vss bringup_flop
xerr1 eos8 load q3 err1 low vdd vss bringup_flop
xmon0 mss8 load q3 mon0 low vdd vss bringup_flop
xdata2 des7 load q3 data2 low vdd vss bringup_flop
xdata3 dos7 load q3 data3 low vdd vss bringup_flop
xerr2 ees7 load q3 err2 low vdd vss bringup_flop
xerr3 eos7 load q3 err3 low vdd vss bringup_flop
xmon1 mss7 load q3 mon1 low vdd vss bringup_flop
xdata4 des6 load q3 data4 low vdd vss bringup_flop
xdata5 dos6 load q3 data5 low vdd vss bringup_flop
xerr4 ees6 load q3 err4 low vdd vss bringup_flop
xerr5 eos6 load q3 err5 low vdd vss bringup_flop
xmon2 mss6 load q3 mon2 low vdd vss bringup_flop
xdata6 des5 load q3 data6 low vdd vss bringup_flop
xdata7 dos5 load q3 data7 low vdd vss bringup_flop
xerr6 ees5 load q3 err6 low vdd vss bringup_flop
xerr7 eos5 load q3 err7 low vdd vss bringup_flop
xmon3 mss5 load q3 mon3 low vdd vss bringup_flop
xdata8 des4 load q3 data8 low vdd vss bringup_flop
xdata9 dos4 load q3 data9 low vdd vss bringup_flop
xerr8 ees4 load q3 err8 low vdd vss bringup_flop
xerr9 eos4 load q3 err9 low vdd vss bringup_flop
xmon4 mss4 load q3 mon4 low vdd vss bringup_flop
xdata10 des3 load q3 data10 low vdd vss bringup_flop
xdata11 dos3 load q3 data11 low vdd vss bringup_flop
xerr10 ees3 load q3 err10 low vdd vss bringup_flop
xerr11 eos3 load q3 err11 low vdd vss bringup_flop
xmon5 mss3 load q3 mon5 low vdd vss bringup_flop
xdata12 des2 load q3 data12 low vdd vss bringup_flop
xdata13 dos2 load q3 data13 low vdd vss bringup_flop
xerr12 ees2 load q3 err12 low vdd vss bringup_flop
xerr13 eos2 load q3 err13 low vdd vss bringup_flop
xmon6 mss2 load q3 mon6 low vdd vss bringup_flop
xdata14 des1 load q3 data14 low vdd vss bringup_flop
xdata15 dos1 load q3 data15 low vdd vss bringup_flop
xerr14 ees1 load q3 err14 low vdd vss bringup_flop
xerr15 eos1 load q3 err15 low vdd vss bringup_flop
xmon7 mss1 load q3 mon7 low vdd vss bringup_flop
.ends demux
