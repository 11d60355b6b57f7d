* bring-up stand-in, behavioural
.subckt ctle inp inn outp outn boost2 boost1 boost0 nbias vdd vss
ediff diff vss inp inn 1
rzero diff peak 3k
czero diff peak 26f
rdivide peak vss 1k
egain gain vss peak vss 4
rpole gain pole 1k
cpole pole vss 8f
boutp drivep vss v = v(vdd,vss) - 0.2 + 0.3*tanh(v(pole,vss)/0.6)
boutn driven vss v = v(vdd,vss) - 0.2 - 0.3*tanh(v(pole,vss)/0.6)
routp drivep outp 200
routn driven outn 200
.ends ctle
