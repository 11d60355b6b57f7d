ctle_ac boost of the ctle at every code

.param cwire={0.15f*wire}
.include circuits/ctle.sp

vsupply vdd 0 {vdd}
* own supply for the ctle's power
vsupplyctle vddctle 0 {vdd}

* bias from the 20 uA reference
ireference vdd iref 20u
xbias iref nbias vdd 0 bias

* differential drive from 50 ohm a side through the real termination and pads
vdrivep sourcep 0 dc 0 ac 0.5
vdriven sourcen 0 dc 0 ac -0.5
rsourcep sourcep portp 50
rsourcen sourcen portn 50
ccouplep portp padp 1u
ccouplen portn padn 1u
xterm padp padn inp inn vdd 0 rx_term

vboost2 boost2 0 {vdd}
vboost1 boost1 0 {vdd}
vboost0 boost0 0 {vdd}

xctle inp inn outp outn boost2 boost1 boost0 nbias vddctle 0 ctle

* five slicers load the output as at any instant of a run, the clk0 slicers evaluating and
* the clk180 slicers precharging. With a balanced input an evaluating strongarm rests at
* its metastable point, where its input capacitance is within 5% of that after a decision.
vclock0 clock0 0 {vdd}
vclock180 clock180 0 0
vclockmonitor clockmonitor 0 {vdd}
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
print v(outp) v(outn) v(inp) v(xctle.middlep) v(xctle.xfirst.sourcep) v(xctle.xsecond.sourcep)
let ctle_power_mw = -1e3 * v(vddctle) * i(vsupplyctle)
print ctle_power_mw
let supply = v(vdd)
set supplyvalue = $&supply

* every code, as static cmos levels on the code bits
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      let code = 4 * $bit2 + 2 * $bit1 + $bit0
      set codename = $&code
      let level2 = $bit2 * $supplyvalue
      let level1 = $bit1 * $supplyvalue
      let level0 = $bit0 * $supplyvalue
      alter vboost2 dc = $&level2
      alter vboost1 dc = $&level1
      alter vboost0 dc = $&level0
      ac dec 40 1meg 40g
      let gain_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
      wrdata ctle_ac_code{$codename}.txt gain_db
    end
  end
end
.endc

.end
