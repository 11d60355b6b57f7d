* two levels of subcircuits with a scaled parameter
.subckt top a b vdd vss
.subckt leaf in out vdd vss params: units=1
ndevice out in vss vss nmos_lvt l=21n nfin={4*units} asej={4*units*918e-18} adej={4*units*918e-18} psej={4*units*122e-9} pdej={4*units*122e-9}
rload vdd out {1k*rscale}
.ends leaf
xsmall a middle vdd vss leaf units=1
xlarge middle b vdd vss leaf units=4
cwmiddle middle vss {cwire}
.ends top
.subckt bare in out vdd vss units=2
nplain out in vss vss nmos_lvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
.ends bare
