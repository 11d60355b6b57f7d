* bring-up stand-in, behavioural
.subckt ref_dac code4 code3 code2 code1 code0 refp refn vdd vss low=0 high=0.15
bcode code vss v = 16*(v(code4,vss) > 0.35) + 8*(v(code3,vss) > 0.35) + 4*(v(code2,vss) > 0.35) + 2*(v(code1,vss) > 0.35) + (v(code0,vss) > 0.35)
blevel level vss v = low + (high - low)*v(code,vss)/31
brefp refp vss v = v(vdd,vss) - 0.2 + v(level,vss)/2
brefn refn vss v = v(vdd,vss) - 0.2 - v(level,vss)/2
.ends ref_dac
