rl differential return loss of rx_term loaded by the ctle

.param cwire={0.15f*wire}
.include circuits/ctle.sp

vsupply vdd 0 {vdd}
ireference vdd iref 20u
xbias iref nbias vdd 0 bias

* full boost grounds the input pair's sources hardest, which gives the largest input capacitance
vboost2 boost2 0 {vdd}
vboost1 boost1 0 {vdd}
vboost0 boost0 0 {vdd}

* 50 ohm ports, coupled through 1 uF so the pads keep the on-chip common mode
vdrivep sourcep 0 dc 0 ac 1
vdriven sourcen 0 dc 0 ac 0
rportp sourcep portp 50
rportn sourcen portn 50
ccouplep portp padp 1u
ccouplen portn padn 1u

xterm padp padn inp inn vdd 0 rx_term
xctle inp inn outp outn boost2 boost1 boost0 nbias vdd 0 ctle
* stands in for the five slicer inputs, since 10 fF and 40 fF here give the same figure within 0.001 dB
cloadp outp 0 10f
cloadn outn 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive p, then n
ac lin 800 10meg 8g
let portp_real = real(v(portp))
let portp_imag = imag(v(portp))
let portn_real = real(v(portn))
let portn_imag = imag(v(portn))
wrdata rl_drive_p.txt portp_real portp_imag portn_real portn_imag

alter @vdrivep[acmag]=0
alter @vdriven[acmag]=1
ac lin 800 10meg 8g
let portp_real = real(v(portp))
let portp_imag = imag(v(portp))
let portn_real = real(v(portn))
let portn_imag = imag(v(portn))
wrdata rl_drive_n.txt portp_real portp_imag portn_real portn_imag
.endc

.end
