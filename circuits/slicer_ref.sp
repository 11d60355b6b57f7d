.subckt slicer_ref inp inn refp refn clk q qb vdd vss params: refratio=1

* The reference pair is a copy of the signal pair scaled by refratio, so g follows refratio.
* The error slicers take refratio=1 (g near 1) and the monitor takes refratio=2.5
* (g of 2.7 to 3.1), which must stay a multiple of 1/8 to keep whole fins.

* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* signal pair, evaluates while clk is high
* 8-fin inputs keep the kickback into the ctle output small. The pairs are rvt because with
* slvt or lvt pairs g moved 10 to 18% when the dac's common mode sat 20 mV off the ctle's,
* and with rvt it moves about 3%.
ninp xn inp sourcep vss nmos_rvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
ninn xp inn sourcen vss nmos_rvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
* split tails with a degeneration resistor widen the linear range for the monitor's 205 mV,
* and 16 fins a side resolve 2 mV at the monitor's full scale within 53 ps at ss
ntailp sourcep clk vss vss nmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
ntailn sourcen clk vss vss nmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
rdegeneration sourcep sourcen {10k*rscale}

* reference pair, crossed so that a positive reference raises the threshold
nrefp xp refp refsourcep vss nmos_rvt l=21n nfin={8*refratio} asej={8*refratio*918e-18} adej={8*refratio*918e-18} psej={8*refratio*122e-9} pdej={8*refratio*122e-9}
nrefn xn refn refsourcen vss nmos_rvt l=21n nfin={8*refratio} asej={8*refratio*918e-18} adej={8*refratio*918e-18} psej={8*refratio*122e-9} pdej={8*refratio*122e-9}
nreftailp refsourcep clk vss vss nmos_lvt l=21n nfin={16*refratio} asej={16*refratio*918e-18} adej={16*refratio*918e-18} psej={16*refratio*122e-9} pdej={16*refratio*122e-9}
nreftailn refsourcen clk vss vss nmos_lvt l=21n nfin={16*refratio} asej={16*refratio*918e-18} adej={16*refratio*918e-18} psej={16*refratio*122e-9} pdej={16*refratio*122e-9}
rrefdegeneration refsourcep refsourcen {10k/refratio*rscale}

* latch
* same 8-fin nmos and 6-fin pmos as the data slicer
nlatchn outn outp xn vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nlatchp outp outn xp vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nloadn outn outp vdd vdd pmos_lvt l=21n nfin=6 asej={6*918e-18} adej={6*918e-18} psej={6*122e-9} pdej={6*122e-9}
nloadp outp outn vdd vdd pmos_lvt l=21n nfin=6 asej={6*918e-18} adej={6*918e-18} psej={6*122e-9} pdej={6*122e-9}

* precharge while clk is low
* 4 fins reset the larger drain nodes of both pairs within the low phase at ss
nprechargen outn clk vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nprechargep outp clk vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nprechargexn xn clk vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nprechargexp xp clk vdd vdd pmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}

* set and reset buffers
* one 4-fin inverter a side keeps the strongarm load independent of the held bit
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
