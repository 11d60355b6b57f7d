* bring-up stand-in, behavioural
.subckt rx_term padp padn inp inn vdd vss
cpadp padp vss 200f
cpadn padn vss 200f
rtermp padp common 50
rtermn padn common 50
bcommon commonsource vss v = v(vdd,vss) - 0.25
rcommon commonsource common 100
ccommon common vss 2p
rinp padp inp 10
rinn padn inn 10
.ends rx_term
