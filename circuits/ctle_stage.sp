.subckt ctle_stage inp inn outp outn b2 b1 b0 nbias vdd vss

* loads
* 650 ohm drop 0.20 V at tt and 0.21 V at ss, which puts the output at vdd - 0.2 V
rloadp vdd outn {650*rscale}
rloadn vdd outp {650*rscale}
* the shunt sets the differential gain without moving the common mode
rshunt outp outn {1.9k*rscale}
* 10 fF a side bring the load pole down so that the boost peaks near 8 GHz at ss,
* and soak up slicer kickback
cbandwidthp outp vss {10f*cscale}
cbandwidthn outn vss {10f*cscale}

* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* input pair
* 96-fin slvt run near 3 uA a fin for gm/id near 17, and the low vgs leaves the tails 0.2 V
ninp outn inp sourcep vss nmos_slvt l=21n nfin=96 asej={96*918e-18} adej={96*918e-18} psej={96*122e-9} pdej={96*122e-9}
ninn outp inn sourcen vss nmos_slvt l=21n nfin=96 asej={96*918e-18} adej={96*918e-18} psej={96*122e-9} pdej={96*122e-9}

* split tails
* 32 fins mirror about 0.3 mA a side from nbias
ntailp sourcep nbias vss vss nmos_lvt l=21n nfin=32 asej={32*918e-18} adej={32*918e-18} psej={32*122e-9} pdej={32*122e-9}
ntailn sourcen nbias vss vss nmos_lvt l=21n nfin=32 asej={32*918e-18} adej={32*918e-18} psej={32*122e-9} pdej={32*122e-9}

* degeneration
rdegeneration sourcep sourcen {1k*rscale}
* 20 fF a side set the zero of code 0
cfixedp sourcep vss {20f*cscale}
cfixedn sourcen vss {20f*cscale}

* boost bank, binary weighted, each capacitor switched to vss
* The sources sit near 0.25 V, where a pmos switch would not conduct, so the switches are nmos
* gated at vdd. One switch fin per 0.75 fF keeps every branch's rc near 6 ps at ss.
cbit0p sourcep bit0p {24f*cscale}
cbit0n sourcen bit0n {24f*cscale}
nswitch0p bit0p b0 vss vss nmos_lvt l=21n nfin=32 asej={32*918e-18} adej={32*918e-18} psej={32*122e-9} pdej={32*122e-9}
nswitch0n bit0n b0 vss vss nmos_lvt l=21n nfin=32 asej={32*918e-18} adej={32*918e-18} psej={32*122e-9} pdej={32*122e-9}
cbit1p sourcep bit1p {48f*cscale}
cbit1n sourcen bit1n {48f*cscale}
nswitch1p bit1p b1 vss vss nmos_lvt l=21n nfin=64 asej={64*918e-18} adej={64*918e-18} psej={64*122e-9} pdej={64*122e-9}
nswitch1n bit1n b1 vss vss nmos_lvt l=21n nfin=64 asej={64*918e-18} adej={64*918e-18} psej={64*122e-9} pdej={64*122e-9}
cbit2p sourcep bit2p {96f*cscale}
cbit2n sourcen bit2n {96f*cscale}
nswitch2p bit2p b2 vss vss nmos_lvt l=21n nfin=128 asej={128*918e-18} adej={128*918e-18} psej={128*122e-9} pdej={128*122e-9}
nswitch2n bit2n b2 vss vss nmos_lvt l=21n nfin=128 asej={128*918e-18} adej={128*918e-18} psej={128*122e-9} pdej={128*122e-9}

cwiresourcep sourcep vss {cwire}
cwiresourcen sourcen vss {cwire}
cwirebit0p bit0p vss {cwire}
cwirebit0n bit0n vss {cwire}
cwirebit1p bit1p vss {cwire}
cwirebit1n bit1n vss {cwire}
cwirebit2p bit2p vss {cwire}
cwirebit2n bit2n vss {cwire}

.ends ctle_stage
