.subckt junctions_good a b vdd vss params: fins=3 units=2
nliteral a b vss vss nmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnumbers a b vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1836e-18 psej=244n pdej=0.244u
nparameter a b vdd vdd pmos_slvt l=21n nfin={fins} asej={fins*918e-18} adej={fins*918e-18} psej={fins*122e-9} pdej={fins*122e-9}
nscaled a b vss vss nmos_lvt l=21n nfin={2*units} asej={2*units*918e-18} adej={2*units*918e-18}
+ psej={2*units*122e-9} pdej={2*units*122e-9}
rnot a b 1k
nothing_but_a_comment a b
.ends junctions_good
