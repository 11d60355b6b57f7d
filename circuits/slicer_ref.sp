.subckt slicer_ref inp inn refp refn clk q qb vdd vss params: refratio=1

* The reference pair is a copy of the signal pair scaled by refratio, so g follows refratio.
* The error slicers take refratio=1 (g near 1) and the monitor takes refratio=1.625
* (g near 1.8), which must stay a multiple of 1/8 to keep whole fins.

* signal pair, evaluates while clk is high
* 8-fin inputs keep the kickback into the ctle output small. The pairs are rvt because with
* slvt or lvt pairs g moved 10 to 18% when the dac's common mode sat 20 mV off the ctle's,
* and with rvt it moves about 3%.
ninp xn inp sourcep vss nmos_rvt l=21n nfin=8
ninn xp inn sourcen vss nmos_rvt l=21n nfin=8
* 8-fin split tails with a degeneration resistor widen the linear range for the monitor's 140 mV
ntailp sourcep clk vss vss nmos_lvt l=21n nfin=8
ntailn sourcen clk vss vss nmos_lvt l=21n nfin=8
rdegeneration sourcep sourcen {10k*rscale}

* reference pair, crossed so that a positive reference raises the threshold
nrefp xp refp refsourcep vss nmos_rvt l=21n nfin={8*refratio}
nrefn xn refn refsourcen vss nmos_rvt l=21n nfin={8*refratio}
nreftailp refsourcep clk vss vss nmos_lvt l=21n nfin={8*refratio}
nreftailn refsourcen clk vss vss nmos_lvt l=21n nfin={8*refratio}
rrefdegeneration refsourcep refsourcen {10k/refratio*rscale}

* latch
* same 8-fin nmos and 6-fin pmos as the data slicer
nlatchn outn outp xn vss nmos_lvt l=21n nfin=8
nlatchp outp outn xp vss nmos_lvt l=21n nfin=8
nloadn outn outp vdd vdd pmos_lvt l=21n nfin=6
nloadp outp outn vdd vdd pmos_lvt l=21n nfin=6

* precharge while clk is low
* 4 fins reset the larger drain nodes of both pairs within the low phase at ss
nprechargen outn clk vdd vdd pmos_lvt l=21n nfin=4
nprechargep outp clk vdd vdd pmos_lvt l=21n nfin=4
nprechargexn xn clk vdd vdd pmos_lvt l=21n nfin=4
nprechargexp xp clk vdd vdd pmos_lvt l=21n nfin=4

* set and reset buffers
* one inverter a side keeps the strongarm load independent of the held bit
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

cwsourcep sourcep vss {cwire}
cwsourcen sourcen vss {cwire}
cwrefsourcep refsourcep vss {cwire}
cwrefsourcen refsourcen vss {cwire}
cwxn xn vss {cwire}
cwxp xp vss {cwire}
cwoutn outn vss {cwire}
cwoutp outp vss {cwire}
cwset set vss {cwire}
cwreset reset vss {cwire}
cwsetb setb vss {cwire}
cwresetb resetb vss {cwire}

.ends slicer_ref
