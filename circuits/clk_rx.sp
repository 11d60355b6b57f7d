.subckt clk_rx ckip ckin ckqp ckqn ip in qp qn nbias vdd vss

.subckt clk_rx_buffer inp inn outp outn nbias vdd vss
* The pair switches the whole tail on the 400 mVppd input. The load integrates that current
* into a near triangle (first pole near 3 GHz) and the series branch rounds its tips (second
* pole near 13 GHz), giving a 10 to 90% rise of about 42 ps. Two ramps interpolate linearly,
* where two sines follow atan(k/(16 - k)).

* tail, 100 fins give 0.8 mA at tt and 0.64 mA with the 0.13 V left at ss
ntail tail nbias vss vss nmos_lvt l=21n nfin=100

* pair, 80 fins keep 0.12 V across the tail at ss
ninp drainn inp tail vss nmos_lvt l=21n nfin=80
ninn drainp inn tail vss nmos_lvt l=21n nfin=80

* loads, 0.27 V square swing and an 86 mV common-mode drop put the outputs near vdd - 0.23 V
rcommon vdd top {107*rscale}
rloadp top drainp {337*rscale}
rloadn top drainn {337*rscale}
cfirstp drainp vss {148f*cscale}
cfirstn drainn vss {148f*cscale}

* second pole, 16 fF outweigh the 1.8 fF of both interpolators' gates
rsecondp drainp outp {600*rscale}
rsecondn drainn outn {600*rscale}
csecondp outp vss {16f*cscale}
csecondn outn vss {16f*cscale}

cwtail tail vss {cwire}
cwtop top vss {cwire}
cwdrainp drainp vss {cwire}
cwdrainn drainn vss {cwire}
.ends clk_rx_buffer

* 100 ohm terminations, centre taps decoupled
rtermip ckip tapi {50*rscale}
rtermin ckin tapi {50*rscale}
ctapi tapi vss {200f*cscale}
rtermqp ckqp tapq {50*rscale}
rtermqn ckqn tapq {50*rscale}
ctapq tapq vss {200f*cscale}

xbufferi ckip ckin ip in nbias vdd vss clk_rx_buffer
xbufferq ckqp ckqn qp qn nbias vdd vss clk_rx_buffer

cwtapi tapi vss {cwire}
cwtapq tapq vss {cwire}

.ends clk_rx
