.subckt clock_source ckip ckin ckqp ckqn vdd params: delay=0

* levels of a cml clock distribution with 50 ohm back termination to vdd: each side swings
* between vdd and vdd - 0.4 V open circuit, which gives 400 mVppd into a 100 ohm differential
* termination at a common mode of vdd - 0.2 V

* first edge wrapped into the cycle before t = 0 so that the clock runs from the start
.param start_i={delay - 7.5p - 125p*(floor((delay - 7.5p)/125p) + 1)}
.param start_q={delay + 23.75p - 125p*(floor((delay + 23.75p)/125p) + 1)}

* in-phase pair, rising through zero at delay + n*125 ps
vip vdd sourceip pulse(0.4 0 {start_i} 15p 15p 47.5p 125p)
vin vdd sourcein pulse(0 0.4 {start_i} 15p 15p 47.5p 125p)
rip sourceip ckip 50
rin sourcein ckin 50

* quadrature pair, 31.25 ps later
vqp vdd sourceqp pulse(0.4 0 {start_q} 15p 15p 47.5p 125p)
vqn vdd sourceqn pulse(0 0.4 {start_q} 15p 15p 47.5p 125p)
rqp sourceqp ckqp 50
rqn sourceqn ckqn 50

.ends clock_source
