pi code sweep through the clock path

.param cwire={0.15f*wire}
.csparam rail={vdd}
.include benches/clock_source.inc

* supply and bias
vsupply vdd 0 {vdd}
ireference vdd iref 20u
xbias iref nbias vdd 0 bias

* clock path, the monitor interpolator holds code 21 and loads clk_rx like the data one
xsource ckip ckin ckqp ckqn vdd clock_source delay=0
xclk_rx ckip ckin ckqp ckqn ip in qp qn nbias vdd 0 clk_rx
xpi_data ip in qp qn code5 code4 code3 code2 code1 code0 datap datan nbias vdd 0 pi
xcmos_data datap datan clk clkb vdd 0 clk_cmos
xpi_monitor ip in qp qn 0 vdd 0 vdd 0 vdd monitorp monitorn nbias vdd 0 pi
xcmos_monitor monitorp monitorn clkm clkmb vdd 0 clk_cmos

* clock loads from the clock pin charge of the cells at tt: slicer 1.3 fF, slicer_ref 2.6 fF,
* the demux clock inverter 1.0 fF, and the monitor's slicer_ref 3.1 fF
cloadclk clk 0 {4.9f*cscale}
cloadclkb clkb 0 {4.9f*cscale}
cloadclkm clkm 0 {3.1f*cscale}

* wire loads
cwiref iref 0 {cwire}
cwnbias nbias 0 {cwire}
cwckip ckip 0 {cwire}
cwckin ckin 0 {cwire}
cwckqp ckqp 0 {cwire}
cwckqn ckqn 0 {cwire}
cwip ip 0 {cwire}
cwin in 0 {cwire}
cwqp qp 0 {cwire}
cwqn qn 0 {cwire}
cwdatap datap 0 {cwire}
cwdatan datan 0 {cwire}
cwmonitorp monitorp 0 {cwire}
cwmonitorn monitorn 0 {cwire}
cwclk clk 0 {cwire}
cwclkb clkb 0 {cwire}
cwclkm clkm 0 {cwire}
cwclkmb clkmb 0 {cwire}

* code bits, their steps are written by the control section
vcode5 code5 0 pwl(0 0 1n 0)
vcode4 code4 0 pwl(0 0 1n 0)
vcode3 code3 0 pwl(0 0 1n 0)
vcode2 code2 0 pwl(0 0 1n 0)
vcode1 code1 0 pwl(0 0 1n 0)
vcode0 code0 0 pwl(0 0 1n 0)

.tran 1p 40.6n 0 1p

.control
* code 0 for 0.6 ns, then 1 to 63, the wrap to 0, back through 63 and down to 0,
* 2.5 clock cycles each, so that every step has a clk edge 150 ps after its code change
let steps = 129
let first = 0.6n
let dwell = 312.5p
let edge = 15p
let codes = vector(steps)
let codes[64] = 0
let index = 65
while index < steps
  let codes[index] = 128 - index
  let index = index + 1
end

* each bit is a pwl with a 15 ps edge at every step, all bits together
let bit = 0
while bit < 6
  let points = vector(4*steps)
  let points[0] = 0
  let points[1] = rail*(floor(codes[0]/2^bit) % 2)
  let index = 1
  while index < steps
    let start = first + (index - 1)*dwell
    let points[4*index - 2] = start
    let points[4*index - 1] = rail*(floor(codes[index - 1]/2^bit) % 2)
    let points[4*index] = start + edge
    let points[4*index + 1] = rail*(floor(codes[index]/2^bit) % 2)
    let index = index + 1
  end
  let points[4*steps - 2] = first + steps*dwell
  let points[4*steps - 1] = points[4*steps - 3]
  if bit = 0
    alter @vcode0[pwl] = points
  end
  if bit = 1
    alter @vcode1[pwl] = points
  end
  if bit = 2
    alter @vcode2[pwl] = points
  end
  if bit = 3
    alter @vcode3[pwl] = points
  end
  if bit = 4
    alter @vcode4[pwl] = points
  end
  if bit = 5
    alter @vcode5[pwl] = points
  end
  let bit = bit + 1
end

run
set wr_singlescale
set wr_vecnames
wrdata pi.txt v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(ckip) v(ckin) v(ip) v(in) v(datap) v(datan) v(clk) v(clkb)
.endc

.end
