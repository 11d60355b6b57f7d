.subckt junctions_swapped a b vdd vss
nswapped a b vss vss nmos_lvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*918e-18} pdej={4*122e-9}
.ends junctions_swapped
