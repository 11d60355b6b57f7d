data slicer decision time for a 10 mV input

.param cwire={0.15f*wire}
vdd vdd 0 {vdd}
vslicer vdd_slicer 0 {vdd}

* ctle output, 390 ohm a side (its 650 ohm loads and 1.9 kohm shunt) at its common mode
* The 10 mV differential input changes sign in the clock's low phase, with runs of two
* so that a held bit is checked as well as both output edges.
vcommon common 0 {vdd-0.2}
vinp sourcep common pwl(0 5m 245p 5m 255p -5m 495p -5m 505p 5m 620p 5m 630p -5m 745p -5m 755p 5m
+ 995p 5m 1005p -5m 1120p -5m 1130p 5m 1245p 5m 1255p -5m)
vinn sourcen common pwl(0 -5m 245p -5m 255p 5m 495p 5m 505p -5m 620p -5m 630p 5m 745p 5m 755p -5m
+ 995p -5m 1005p 5m 1120p 5m 1130p -5m 1245p -5m 1255p 5m)
rinp sourcep inp {390*rscale}
rinn sourcen inn {390*rscale}

* 8 GHz clock from 50 ohm with 15 ps edges through two inverters
vclock clocksource 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
rclock clocksource clockin 50
nclockbup clockb clockin vdd vdd pmos_lvt l=21n nfin=8
nclockbdown clockb clockin 0 0 nmos_lvt l=21n nfin=6
nclockup clk clockb vdd vdd pmos_lvt l=21n nfin=16
nclockdown clk clockb 0 0 nmos_lvt l=21n nfin=12

xslicer inp inn clk q qb vdd_slicer 0 slicer

* The held bit has no preferred state at the operating point, and the operating point
* does not converge at ff with q halfway and the demux behind it, so q starts low.
.nodeset v(q)=0 v(qb)={vdd}

* demux2 on q, two latch inputs where the demux's first stage has one
xload q clk clockb load0 load1 vdd 0 demux2

cwinp inp 0 {cwire}
cwinn inn 0 {cwire}
cwclk clk 0 {cwire}
cwclockb clockb 0 {cwire}
cwq q 0 {cwire}
cwqb qb 0 {cwire}
cwload0 load0 0 {cwire}
cwload1 load1 0 {cwire}

.tran 0.5p 1400p

.control
run
set wr_singlescale
set wr_vecnames
wrdata slicer.txt v(vdd) v(clk) v(inp) v(inn) v(q) v(qb) i(vslicer)
.endc

.end
