.subckt junctions_unscaled a b vdd vss params: units=1
nunscaled a b vss vss nmos_lvt l=21n nfin={units} asej={units*918e-18} adej=918e-18 psej={units*122e-9} pdej={units*122e-9}
.ends junctions_unscaled
