.subckt clk_cmos inp inn clk clkb vdd vss

* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* preamplifier, gain near 2.1 at ss with its pole above 8 GHz
* the cell has no bias input, so resistors set every tail
* 16 fins at 30 uA a side raise the gain and halve the offset, so that the weak lobe after an
* interpolator carry still switches both comparators under mismatch
npreinp prean inp pretail vss nmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
npreinn preap inn pretail vss nmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
rpreloadp vdd preap {6k*rscale}
rpreloadn vdd prean {6k*rscale}
rpretail pretail vss {4k*rscale}

* two mirror comparators, one for each clock, so that clk and clkb rise through equal paths
* input pairs of 8 fins at 25 uA a side for offset, the 4-fin mirrors slew the output 0.5 V in about 5 ps
ndiodea diodea preap taila vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
noutputa outa prean taila vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nmirrora1 diodea diodea vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nmirrora2 outa diodea vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
rtaila taila vss {4.4k*rscale}
ndiodeb diodeb prean tailb vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
noutputb outb preap tailb vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nmirrorb1 diodeb diodeb vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nmirrorb2 outb diodeb vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
rtailb tailb vss {4.4k*rscale}

* first inverters, a 6 to 4 ratio puts the trip point where the slower mirror rise and
* the faster pull-down give a 50% clock within 1.5 ps from ss to ff
ninverta1 inverta outa vdd vdd pmos_lvt l=21n nfin=6 asej={6*918e-18} adej={6*918e-18} psej={6*122e-9} pdej={6*122e-9}
ninverta2 inverta outa vss vss nmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
ninvertb1 invertb outb vdd vdd pmos_lvt l=21n nfin=6 asej={6*918e-18} adej={6*918e-18} psej={6*122e-9} pdej={6*122e-9}
ninvertb2 invertb outb vss vss nmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}

* drivers, sized for two slicers and the demux clock inverter
ndrivera1 clk inverta vdd vdd pmos_lvt l=21n nfin=12 asej={12*918e-18} adej={12*918e-18} psej={12*122e-9} pdej={12*122e-9}
ndrivera2 clk inverta vss vss nmos_lvt l=21n nfin=12 asej={12*918e-18} adej={12*918e-18} psej={12*122e-9} pdej={12*122e-9}
ndriverb1 clkb invertb vdd vdd pmos_lvt l=21n nfin=12 asej={12*918e-18} adej={12*918e-18} psej={12*122e-9} pdej={12*122e-9}
ndriverb2 clkb invertb vss vss nmos_lvt l=21n nfin=12 asej={12*918e-18} adej={12*918e-18} psej={12*122e-9} pdej={12*122e-9}

* output wiring inside the cell, 1 fF a side. With no capacitance on an unloaded driver
* (the monitor's clkb), ngspice stalled on its time step at ff.
coutputp clk vss {1f*cscale}
coutputn clkb vss {1f*cscale}

cwpreap preap vss {cwire}
cwprean prean vss {cwire}
cwpretail pretail vss {cwire}
cwdiodea diodea vss {cwire}
cwdiodeb diodeb vss {cwire}
cwouta outa vss {cwire}
cwoutb outb vss {cwire}
cwtaila taila vss {cwire}
cwtailb tailb vss {cwire}
cwinverta inverta vss {cwire}
cwinvertb invertb vss {cwire}

.ends clk_cmos
