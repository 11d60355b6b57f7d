.subckt bias iref nbias vdd vss

* reference mirror, 10 uA a fin
nref iref iref vss vss nmos_lvt l=21n nfin=2
rref iref nbias {2k*rscale}
cdec nbias vss {2p*cscale}
cwref iref vss {cwire}
cwbias nbias vss {cwire}

.ends bias
