.subckt junctions_no_fins a b vdd vss
nnofins a b vss vss nmos_lvt l=21n asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
.ends junctions_no_fins
