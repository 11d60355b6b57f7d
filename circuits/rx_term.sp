.subckt rx_term padp padn inp inn vdd vss

* pads, 200 fF each with esd
cpadp padp vss {200f*cscale}
cpadn padn vss {200f*cscale}

* 50 ohm a side for the 100 ohm differential termination
rtermp padp common {50*rscale}
rtermn padn common {50*rscale}

* common mode at 0.7 of vdd, 0.49 V at tt and 0.466 V at ss, which leaves the
* ctle input pair its 0.12 V of tail headroom at 0.665 V
* 10 kohm in all keeps the divider at 70 uA
rcommontop vdd common {3k*rscale}
rcommonbottom common vss {7k*rscale}
* 2 pF holds the common mode against common-mode current from the pads
cdecouple common vss {2p*cscale}

* pad to ctle input, 2 ohm of wiring a side
rwirep padp inp {2*rscale}
rwiren padn inn {2*rscale}

cwirecommon common vss {cwire}
cwirep inp vss {cwire}
cwiren inn vss {cwire}

.ends rx_term
