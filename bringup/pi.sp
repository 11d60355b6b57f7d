* bring-up stand-in, behavioural
.subckt pi ip in qp qn code5 code4 code3 code2 code1 code0 outp outn nbias vdd vss
bquadrant quadrant vss v = 2*(v(code5,vss) > 0.35) + (v(code4,vss) > 0.35)
bstep step vss v = 8*(v(code3,vss) > 0.35) + 4*(v(code2,vss) > 0.35) + 2*(v(code1,vss) > 0.35) + (v(code0,vss) > 0.35)
bphase0 phase0 vss v = (v(quadrant) < 0.5 ? v(ip,in) : v(quadrant) < 1.5 ? v(qp,qn) : v(quadrant) < 2.5 ? -v(ip,in) : -v(qp,qn))
bphase1 phase1 vss v = (v(quadrant) < 0.5 ? v(qp,qn) : v(quadrant) < 1.5 ? -v(ip,in) : v(quadrant) < 2.5 ? -v(qp,qn) : v(ip,in))
bmix mix vss v = ((16 - v(step))*v(phase0) + v(step)*v(phase1))/16
rmix mix slow 1k
cmix slow vss 5f
boutp outp vss v = v(vdd,vss) - 0.15 + v(slow,vss)/2
boutn outn vss v = v(vdd,vss) - 0.15 - v(slow,vss)/2
.ends pi
