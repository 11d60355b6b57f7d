.subckt clk_rx ckip ckin ckqp ckqn ip in qp qn nbias vdd vss

.subckt clk_rx_buffer inp inn outp outn nbias vdd vss
* The pair switches the whole tail on the 400 mVppd input. Two near-equal poles of about
* 6 GHz round the square current into a near sine, 0.25 Vppd at ss with a 10 to 90% rise of
* 42 ps. With one dominant pole the edge was an exponential, steep at its start and slow at
* its top, and the interpolator's steps in each quadrant fell from 8 to 1.5 deg at ss.

* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* tail, 130 fins raise the output swing that both poles take from the square current
ntail tail nbias vss vss nmos_lvt l=21n nfin=130 asej={130*918e-18} adej={130*918e-18} psej={130*122e-9} pdej={130*122e-9}

* pair, 100 fins switch the larger tail on the 400 mVppd input
ninp drainn inp tail vss nmos_lvt l=21n nfin=100 asej={100*918e-18} adej={100*918e-18} psej={100*122e-9} pdej={100*122e-9}
ninn drainp inn tail vss nmos_lvt l=21n nfin=100 asej={100*918e-18} adej={100*918e-18} psej={100*122e-9} pdej={100*122e-9}

* loads and first pole, tied straight to vdd so that the outputs sit near 0.41 V at ss
rloadp vdd drainp {450*rscale}
rloadn vdd drainn {450*rscale}
cfirstp drainp vss {35f*cscale}
cfirstn drainn vss {35f*cscale}

* second pole, 45 fF outweigh the gates of both interpolators
rsecondp drainp outp {600*rscale}
rsecondn drainn outn {600*rscale}
csecondp outp vss {45f*cscale}
csecondn outn vss {45f*cscale}

cwtail tail vss {cwire}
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
