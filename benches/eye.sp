eye ctle output eye after the channel

.param cwire={0.15f*wire}
.include circuits/ctle.sp
.include benches/tx_prbs7.inc
.include channel/channel.sp

vsupply vdd 0 {vdd}

* bias from the 20 uA reference
ireference vdd iref 20u
xbias iref nbias vdd 0 bias

* transmitter, channel, pads and termination
xtransmitter txp txn vdd tx_prbs7
xchannel txp txn padp padn channel
xterm padp padn inp inn vdd 0 rx_term

* code 5, the best eye of this channel at ss
vboost2 boost2 0 {vdd}
vboost1 boost1 0 0
vboost0 boost0 0 {vdd}

xctle inp inn outp outn boost2 boost1 boost0 nbias vdd 0 ctle

* slicer clocks, 8 GHz from 50 ohm with 15 ps edges
* clk0 rises at the eye centre of the even bits at tt, clk180 half a period later, and the
* monitor clock four interpolator codes (7.8 ps) ahead of clk0, where its kickback hurts most
vclock0 clocksource0 0 pulse(0 {vdd} 49.5p 15p 15p 47.5p 125p)
vclock180 clocksource180 0 pulse(0 {vdd} 112p 15p 15p 47.5p 125p)
vclockmonitor clocksourcemonitor 0 pulse(0 {vdd} 41.7p 15p 15p 47.5p 125p)
rclock0 clocksource0 clock0 50
rclock180 clocksource180 clock180 50
rclockmonitor clocksourcemonitor clockmonitor 50

* two data slicers, two error slicers and the monitor slicer
xdataeven outp outn clock0 dataeven dataevenb vdd 0 slicer
xdataodd outp outn clock180 dataodd dataoddb vdd 0 slicer
xerroreven outp outn referencep referencen clock0 erroreven errorevenb vdd 0 slicer_ref
xerrorodd outp outn referencep referencen clock180 errorodd erroroddb vdd 0 slicer_ref
xmonitor outp outn monitorp monitorn clockmonitor monitor monitorb vdd 0 slicer_ref refratio=2.5

* references at the output common mode, dlev 100 mV for the error slicers
vreferencep referencep 0 {vdd - 0.2 + 0.05}
vreferencen referencen 0 {vdd - 0.2 - 0.05}
vmonitorp monitorp 0 {vdd - 0.2}
vmonitorn monitorn 0 {vdd - 0.2}

* slicer outputs drive the demux latches
cdataeven dataeven 0 {0.5f*cscale}
cdataevenb dataevenb 0 {0.5f*cscale}
cdataodd dataodd 0 {0.5f*cscale}
cdataoddb dataoddb 0 {0.5f*cscale}
cerroreven erroreven 0 {0.5f*cscale}
cerrorevenb errorevenb 0 {0.5f*cscale}
cerrorodd errorodd 0 {0.5f*cscale}
cerroroddb erroroddb 0 {0.5f*cscale}
cmonitor monitor 0 {0.5f*cscale}
cmonitorb monitorb 0 {0.5f*cscale}

* one PRBS-7 period of settling and two folded, after about 2.2 ns through the channel
.tran 1p 27.5n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ctle_out = v(outp) - v(outn)
wrdata eye.txt ctle_out
.endc

.end
