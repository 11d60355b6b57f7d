.subckt slicer inp inn clk q qb vdd vss

* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* strongarm, evaluates while clk is high
* 24 fins discharge the input drains, 2 fF a side with their junctions, within 15 ps at ss,
* and still leave the pair's gm/id high enough for the latch offset to stay at 3.5 mV sigma
ntail tail clk vss vss nmos_lvt l=21n nfin=24 asej={24*918e-18} adej={24*918e-18} psej={24*122e-9} pdej={24*122e-9}
* 32 fins a side hold the pair's offset sigma to 2.5 mV
ninp xn inp tail vss nmos_lvt l=21n nfin=32 asej={32*918e-18} adej={32*918e-18} psej={32*122e-9} pdej={32*122e-9}
ninn xp inn tail vss nmos_lvt l=21n nfin=32 asej={32*918e-18} adej={32*918e-18} psej={32*122e-9} pdej={32*122e-9}
* 8-fin cross-coupled nmos add about 1.8 mV of offset through the first-phase gain
nlatchn outn outp xn vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nlatchp outp outn xp vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
* 6-fin pmos pull the winning side back to vdd
nloadn outn outp vdd vdd pmos_lvt l=21n nfin=6 asej={6*918e-18} adej={6*918e-18} psej={6*122e-9} pdej={6*122e-9}
nloadp outp outn vdd vdd pmos_lvt l=21n nfin=6 asej={6*918e-18} adej={6*918e-18} psej={6*122e-9} pdej={6*122e-9}

* precharge while clk is low
* 4 fins reset every node within the 62 ps low phase at ss
nprechargen outn clk vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nprechargep outp clk vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nprechargexn xn clk vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nprechargexp xp clk vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}

* set and reset buffers
* Each strongarm output sees one inverter whose load does not depend on the held bit.
* Driving the latch straight from outp and outn made the threshold follow the previous decision.
* 4-fin inverters cut the delay into the set-reset latch by 3 ps, and load both sides alike
nsetup set outn vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nsetdown set outn vss vss nmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nresetup reset outp vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nresetdown reset outp vss vss nmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
* the second inverters drive only the 6-fin pull-ups
nsetbup setb set vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nsetbdown setb set vss vss nmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nresetbup resetb reset vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nresetbdown resetb reset vss vss nmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}

* set-reset latch, holds q while the strongarm precharges
* 6-fin pull-ups and 4-fin pull-downs drive the demux latch input and its junctions, and overpower the keepers
nqup q setb vdd vdd pmos_lvt l=21n nfin=6 asej={6*918e-18} adej={6*918e-18} psej={6*122e-9} pdej={6*122e-9}
nqdown q reset vss vss nmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nqbup qb resetb vdd vdd pmos_lvt l=21n nfin=6 asej={6*918e-18} adej={6*918e-18} psej={6*122e-9} pdej={6*122e-9}
nqbdown qb set vss vss nmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
* 1-fin rvt keepers only hold the bit against leakage
nkeepqup q qb vdd vdd pmos_rvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nkeepqdown q qb vss vss nmos_rvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nkeepqbup qb q vdd vdd pmos_rvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nkeepqbdown qb q vss vss nmos_rvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}

cwtail tail vss {cwire}
cwxn xn vss {cwire}
cwxp xp vss {cwire}
cwoutn outn vss {cwire}
cwoutp outp vss {cwire}
cwset set vss {cwire}
cwreset reset vss {cwire}
cwsetb setb vss {cwire}
cwresetb resetb vss {cwire}

.ends slicer
