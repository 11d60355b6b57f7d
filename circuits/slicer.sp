.subckt slicer inp inn clk q qb vdd vss

* strongarm, evaluates while clk is high
* an 8-fin tail starves the input pair, so its gm/id is high and the latch offset is divided by more gain
ntail tail clk vss vss nmos_lvt l=21n nfin=8
* 32 fins a side hold the pair's offset sigma to 2.5 mV
ninp xn inp tail vss nmos_lvt l=21n nfin=32
ninn xp inn tail vss nmos_lvt l=21n nfin=32
* 8-fin cross-coupled nmos add about 1.8 mV of offset through the first-phase gain
nlatchn outn outp xn vss nmos_lvt l=21n nfin=8
nlatchp outp outn xp vss nmos_lvt l=21n nfin=8
* 6-fin pmos pull the winning side back to vdd
nloadn outn outp vdd vdd pmos_lvt l=21n nfin=6
nloadp outp outn vdd vdd pmos_lvt l=21n nfin=6

* precharge while clk is low
* 4 fins reset every node within the 62 ps low phase at ss
nprechargen outn clk vdd vdd pmos_lvt l=21n nfin=4
nprechargep outp clk vdd vdd pmos_lvt l=21n nfin=4
nprechargexn xn clk vdd vdd pmos_lvt l=21n nfin=4
nprechargexp xp clk vdd vdd pmos_lvt l=21n nfin=4

* set and reset buffers
* Each strongarm output sees one inverter whose load does not depend on the held bit.
* Driving the latch straight from outp and outn made the threshold follow the previous decision.
* minimum inverters keep the strongarm load small and equal
nsetup set outn vdd vdd pmos_lvt l=21n nfin=2
nsetdown set outn vss vss nmos_lvt l=21n nfin=2
nresetup reset outp vdd vdd pmos_lvt l=21n nfin=2
nresetdown reset outp vss vss nmos_lvt l=21n nfin=2
* 3-fin pmos balance the rise and fall of the second inverters
nsetbup setb set vdd vdd pmos_lvt l=21n nfin=3
nsetbdown setb set vss vss nmos_lvt l=21n nfin=2
nresetbup resetb reset vdd vdd pmos_lvt l=21n nfin=3
nresetbdown resetb reset vss vss nmos_lvt l=21n nfin=2

* set-reset latch, holds q while the strongarm precharges
* 4-fin pull-ups and 3-fin pull-downs drive the demux latch input and overpower the keepers
nqup q setb vdd vdd pmos_lvt l=21n nfin=4
nqdown q reset vss vss nmos_lvt l=21n nfin=3
nqbup qb resetb vdd vdd pmos_lvt l=21n nfin=4
nqbdown qb set vss vss nmos_lvt l=21n nfin=3
* 1-fin rvt keepers only hold the bit against leakage
nkeepqup q qb vdd vdd pmos_rvt l=21n nfin=1
nkeepqdown q qb vss vss nmos_rvt l=21n nfin=1
nkeepqbup qb q vdd vdd pmos_rvt l=21n nfin=1
nkeepqbdown qb q vss vss nmos_rvt l=21n nfin=1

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
