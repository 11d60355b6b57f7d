* bring-up stand-in, behavioural
.subckt clk_rx ckip ckin ckqp ckqn ip in qp qn nbias vdd vss
rtermi ckip ckin 100
rtermq ckqp ckqn 100
bshapei drivei vss v = 0.15*tanh(v(ckip,ckin)/0.1)
bshapeq driveq vss v = 0.15*tanh(v(ckqp,ckqn)/0.1)
rshapei drivei polei 1k
cshapei polei vss 12f
ebufferi bufferi vss polei vss 1
rshapei2 bufferi slowi 1k
cshapei2 slowi vss 12f
rshapeq driveq poleq 1k
cshapeq poleq vss 12f
ebufferq bufferq vss poleq vss 1
rshapeq2 bufferq slowq 1k
cshapeq2 slowq vss 12f
bip ip vss v = v(vdd,vss) - 0.2 + v(slowi,vss)
bin in vss v = v(vdd,vss) - 0.2 - v(slowi,vss)
bqp qp vss v = v(vdd,vss) - 0.2 + v(slowq,vss)
bqn qn vss v = v(vdd,vss) - 0.2 - v(slowq,vss)
.ends clk_rx
