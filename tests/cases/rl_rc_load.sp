rl of 100 ohm differential in parallel with 150 fF

vdrivep sourcep 0 dc 0 ac 1
vdriven sourcen 0 dc 0 ac 0
rportp sourcep portp 50
rportn sourcen portn 50

rload portp portn 100
cload portp portn 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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
