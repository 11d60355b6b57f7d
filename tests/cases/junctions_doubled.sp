.subckt junctions_doubled a b vdd vss
ndoubled a b vss vss nmos_lvt l=21n nfin=4 asej={8*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
.ends junctions_doubled
