pi code sweep through the clock path

.param cwire={0.15f*wire}
.csparam rail={vdd}
.include benches/clock_source.inc

* supply and bias
vsupply vdd 0 {vdd}
ireference vdd iref 20u
xbias iref nbias vdd 0 bias

* clock path. The data interpolator sweeps up while the one in the monitor's place sweeps down
* through its own clk_cmos with the data path's loads, so that one run measures every step in
* both directions, and both load clk_rx as in the lane.
xsource ckip ckin ckqp ckqn vdd clock_source delay=0
xclk_rx ckip ckin ckqp ckqn ip in qp qn nbias vdd 0 clk_rx
xpi_data ip in qp qn code5 code4 code3 code2 code1 code0 datap datan nbias vdd 0 pi
xcmos_data datap datan clk clkb vdd 0 clk_cmos
xpi_down ip in qp qn down5 down4 down3 down2 down1 down0 downp downn nbias vdd 0 pi
xcmos_down downp downn clkdown clkdownb vdd 0 clk_cmos

* clock loads from the clock pin charge of the cells at tt: slicer 1.3 fF, slicer_ref 2.6 fF
* and the demux clock inverter 1.0 fF
cloadclk clk 0 {4.9f*cscale}
cloadclkb clkb 0 {4.9f*cscale}
cloadclkdown clkdown 0 {4.9f*cscale}
cloadclkdownb clkdownb 0 {4.9f*cscale}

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
cwdownp downp 0 {cwire}
cwdownn downn 0 {cwire}
cwclk clk 0 {cwire}
cwclkb clkb 0 {cwire}
cwclkdown clkdown 0 {cwire}
cwclkdownb clkdownb 0 {cwire}

* code bits, their steps are written by the control section
vcode5 code5 0 pwl(0 0 1n 0)
vcode4 code4 0 pwl(0 0 1n 0)
vcode3 code3 0 pwl(0 0 1n 0)
vcode2 code2 0 pwl(0 0 1n 0)
vcode1 code1 0 pwl(0 0 1n 0)
vcode0 code0 0 pwl(0 0 1n 0)
vdown5 down5 0 pwl(0 0 1n 0)
vdown4 down4 0 pwl(0 0 1n 0)
vdown3 down3 0 pwl(0 0 1n 0)
vdown2 down2 0 pwl(0 0 1n 0)
vdown1 down1 0 pwl(0 0 1n 0)
vdown0 down0 0 pwl(0 0 1n 0)

.tran 1p 20.975n 0 1p

.control
* Both interpolators hold code 0 for 0.975 ns, since the clock path takes some 0.8 ns to settle
* from its operating point. The data one then steps 1 to 63 and wraps to 0, and the other one
* wraps to 63 and steps down to 0 at the same instants. Each code holds for 2.5 clock cycles,
* so that every step has a clk edge 150 ps after its code change.
let steps = 65
let first = 0.975n
let dwell = 312.5p
let edge = 15p
let up = vector(steps)
let up[64] = 0
let down = 64 - vector(steps)
let down[0] = 0

* each bit is a pwl with a 15 ps edge at every step, all bits together
let bit = 0
while bit < 6
  let rising = vector(4*steps)
  let falling = vector(4*steps)
  let rising[0] = 0
  let falling[0] = 0
  let rising[1] = rail*(floor(up[0]/2^bit) % 2)
  let falling[1] = rail*(floor(down[0]/2^bit) % 2)
  let index = 1
  while index < steps
    let start = first + (index - 1)*dwell
    let rising[4*index - 2] = start
    let falling[4*index - 2] = start
    let rising[4*index - 1] = rail*(floor(up[index - 1]/2^bit) % 2)
    let falling[4*index - 1] = rail*(floor(down[index - 1]/2^bit) % 2)
    let rising[4*index] = start + edge
    let falling[4*index] = start + edge
    let rising[4*index + 1] = rail*(floor(up[index]/2^bit) % 2)
    let falling[4*index + 1] = rail*(floor(down[index]/2^bit) % 2)
    let index = index + 1
  end
  let rising[4*steps - 2] = first + steps*dwell
  let falling[4*steps - 2] = first + steps*dwell
  let rising[4*steps - 1] = rising[4*steps - 3]
  let falling[4*steps - 1] = falling[4*steps - 3]
  if bit = 0
    alter @vcode0[pwl] = rising
    alter @vdown0[pwl] = falling
  end
  if bit = 1
    alter @vcode1[pwl] = rising
    alter @vdown1[pwl] = falling
  end
  if bit = 2
    alter @vcode2[pwl] = rising
    alter @vdown2[pwl] = falling
  end
  if bit = 3
    alter @vcode3[pwl] = rising
    alter @vdown3[pwl] = falling
  end
  if bit = 4
    alter @vcode4[pwl] = rising
    alter @vdown4[pwl] = falling
  end
  if bit = 5
    alter @vcode5[pwl] = rising
    alter @vdown5[pwl] = falling
  end
  let bit = bit + 1
end

* only the written vectors are kept
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(down5) v(down4) v(down3) v(down2) v(down1) v(down0)
save v(ckip) v(ckin) v(ip) v(in) v(datap) v(datan) v(clk) v(clkb) v(downp) v(downn) v(clkdown) v(clkdownb)
run
set wr_singlescale
set wr_vecnames
wrdata pi.txt v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(down5) v(down4) v(down3) v(down2) v(down1) v(down0) v(ckip) v(ckin) v(ip) v(in) v(datap) v(datan) v(clk) v(clkb) v(downp) v(downn) v(clkdown) v(clkdownb)
.endc

.end
