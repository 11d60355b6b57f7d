.subckt bias iref nbias vdd vss

* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* input mirror, 20 uA in and 6.5 times out
* 0.15 V across each source resistor divides the mirror's threshold mismatch by about 4.
* With every device of the block mismatched, a tail's current varies by 1.4% sigma at ss
* and 3.4% at ff over 30 seeds, against 3.9% and 7.9% from the former 2-fin reference.
ninput iref iref inputsource vss nmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
rinput inputsource vss {7.5k*rscale}
nmultiply pgate iref multiplysource vss nmos_lvt l=21n nfin=104 asej={104*918e-18} adej={104*918e-18} psej={104*122e-9} pdej={104*122e-9}
rmultiply multiplysource vss {1.154k*rscale}

* pmos mirror, one to one at 130 uA
* slvt and a 0.08 V source drop leave the 104-fin copy above 0.11 V at ss
npdiode pgate pgate pdiodesource vdd pmos_slvt l=21n nfin=32 asej={32*918e-18} adej={32*918e-18} psej={32*122e-9} pdej={32*122e-9}
rpdiode vdd pdiodesource {625*rscale}
npcopy reference pgate pcopysource vdd pmos_slvt l=21n nfin=32 asej={32*918e-18} adej={32*918e-18} psej={32*122e-9} pdej={32*122e-9}
rpcopy vdd pcopysource {625*rscale}

* reference device, 16 fins at the tails' 8 uA a fin
* The slvt cascode on the same gate holds its drain at 0.10 to 0.14 V from ff to ss, near the
* tails' 0.12 V, so the mirror ratio does not depend on output conductance.
ncascode reference reference drain vss nmos_slvt l=21n nfin=24 asej={24*918e-18} adej={24*918e-18} psej={24*122e-9} pdej={24*122e-9}
nref drain reference vss vss nmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}

* filter towards the tails
rfilter reference nbias {2k*rscale}
cdec nbias vss {2p*cscale}

cwiref iref vss {cwire}
cwinputsource inputsource vss {cwire}
cwmultiplysource multiplysource vss {cwire}
cwpgate pgate vss {cwire}
cwpdiodesource pdiodesource vss {cwire}
cwpcopysource pcopysource vss {cwire}
cwreference reference vss {cwire}
cwdrain drain vss {cwire}
cwbias nbias vss {cwire}

.ends bias
