data slicer decision time for a 10 mV input

.param cwire={0.15f*wire}
.include benches/lane_clock.inc
vdd vdd 0 {vdd}
vslicer vdd_slicer 0 {vdd}

* ctle output, 390 ohm a side (its 650 ohm loads and 1.9 kohm shunt) at its common mode
* The 10 mV differential input changes sign in the clock's low phase, with runs of two
* so that a held bit is checked as well as both output edges.
vcommon common 0 {vdd-0.2}
vinp sourcep common pwl(0 5m 285p 5m 295p -5m 535p -5m 545p 5m 660p 5m 670p -5m 785p -5m 795p 5m
+ 1035p 5m 1045p -5m 1160p -5m 1170p 5m 1285p 5m 1295p -5m)
vinn sourcen common pwl(0 -5m 285p -5m 295p 5m 535p 5m 545p -5m 660p -5m 670p 5m 785p 5m 795p -5m
+ 1035p -5m 1045p 5m 1160p 5m 1170p -5m 1285p -5m 1295p 5m)
rinp sourcep inp {390*rscale}
rinn sourcen inn {390*rscale}

* clk0 of the lane, from the interpolator's output through clk_cmos. It rises 31 ps plus
* the clk_cmos delay (56 ps at ss) into each 8 GHz period, in 21 ps from 20 to 80% at ss,
* so every input change falls in its low phase.
xclock inp inn common clk clkb vdd 0 lane_clock delay=0
xslicer inp inn clk q qb vdd_slicer 0 slicer
xerror inp inn common common clk error errorb vdd 0 slicer_ref

* The held bits have no preferred state at the operating point, and the operating point
* does not converge at ff with them halfway and the demux behind q, so they start low.
* clk180 is high at the operating point, so its strongarms are given a side as well.
.nodeset v(q)=0 v(qb)={vdd} v(error)=0 v(errorb)={vdd}
+ v(xclock.xload180.data)=0 v(xclock.xload180.datab)={vdd} v(xclock.xload180.error)=0 v(xclock.xload180.errorb)={vdd}
+ v(xclock.xload180.xdata.outp)=0 v(xclock.xload180.xdata.outn)={vdd} v(xclock.xload180.xerror.outp)=0 v(xclock.xload180.xerror.outn)={vdd}

* demux2 on q, two latch inputs where the demux's first stage has one
xload q clk clkb load0 load1 vdd 0 demux2

* With clk low at the operating point every clocked device of the demux2 latches is off, so
* their outputs and stack nodes float. At 0 C and below their leakage is too small for the
* solver, and the operating point ended in NaN at ss and at ff with passives high, -40 C.
* .ic holds them at the levels that d = 0 leaves while the point is solved and releases them
* at time 0, and the first clk edges rewrite them before any decision is read.
.ic v(load0)=0 v(load1)=0 v(xload.early_master)=0
+ v(xload.early_master_up)={vdd} v(xload.early_master_down)=0 v(xload.late_slave_up)={vdd}
+ v(xload.late_slave_down)=0 v(xload.early_hold_up)={vdd} v(xload.early_hold_down)=0

cwinp inp 0 {cwire}
cwinn inn 0 {cwire}
cwq q 0 {cwire}
cwqb qb 0 {cwire}
cwerror error 0 {cwire}
cwerrorb errorb 0 {cwire}
cwload0 load0 0 {cwire}
cwload1 load1 0 {cwire}

.tran 1p 1440p 0 1p

.control
run
set wr_singlescale
set wr_vecnames
wrdata slicer.txt v(vdd) v(clk) v(inp) v(inn) v(q) v(qb) i(vslicer)
.endc

.end
