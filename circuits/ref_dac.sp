.subckt ref_dac code4 code3 code2 code1 code0 refp refn vdd vss params: low=0 high=0.15

* low and high are the levels at codes 0 and 31 for a 0.7 V supply. Two R-2R ladders, one on
* the code and one on its complement, each sum into a divider between vdd and vss, so the levels
* scale with vdd and the common mode sits at 5/7 of vdd, which is vdd - 0.2 V at 0.7 V. The ctle
* output stays within 40 mV of that common mode at every corner, which moves the slicer_ref
* threshold gain by about 3%.
* Each output sees rout, 4 kohm, which with its 100 fF gives a time constant of some 0.4 ns.
* The ladder's path carries the share of the output's conductance that makes 32 ladder steps span
* 32 DAC steps. rseries turns negative, which ngspice accepts, for a span above about 169 mV.
.param rladder=32k
.param rout=4k
.param ladder={32*(high-low)/(62*0.7)}
.param rseries={rout/ladder-rladder}
.param pup={5/7+low/1.4}
.param pdown={1-pup-ladder}
.param nup={5/7-high/1.4}
.param ndown={1-nup-ladder}

* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* code complements
* 2-fin inverters only drive the refp ladder's switch gates
ninvertup0 code0_bar code0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ninvertdown0 code0_bar code0 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ninvertup1 code1_bar code1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ninvertdown1 code1_bar code1 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ninvertup2 code2_bar code2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ninvertdown2 code2_bar code2 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ninvertup3 code3_bar code3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ninvertdown3 code3_bar code3 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ninvertup4 code4_bar code4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
ninvertdown4 code4_bar code4 vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

* ladder switches, inverters that tie each 2R leg to vdd or vss
* 8 fins keep a switch near 1% of its 64 kohm leg, which leaves the largest step error, at the
* middle code, near 0.1 of a step at every corner
npswitchup0 pleg0 code0_bar vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitchdown0 pleg0 code0_bar vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitchup1 pleg1 code1_bar vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitchdown1 pleg1 code1_bar vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitchup2 pleg2 code2_bar vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitchdown2 pleg2 code2_bar vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitchup3 pleg3 code3_bar vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitchdown3 pleg3 code3_bar vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitchup4 pleg4 code4_bar vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitchdown4 pleg4 code4_bar vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitchup0 nleg0 code0 vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitchdown0 nleg0 code0 vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitchup1 nleg1 code1 vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitchdown1 nleg1 code1 vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitchup2 nleg2 code2 vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitchdown2 nleg2 code2 vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitchup3 nleg3 code3 vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitchdown3 nleg3 code3 vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitchup4 nleg4 code4 vdd vdd pmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitchdown4 nleg4 code4 vss vss nmos_lvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}

* refp ladder on the code, so refp rises with it
rpend pnode0 vss {2*rladder*rscale}
rpleg0 pleg0 pnode0 {2*rladder*rscale}
rpleg1 pleg1 pnode1 {2*rladder*rscale}
rpleg2 pleg2 pnode2 {2*rladder*rscale}
rpleg3 pleg3 pnode3 {2*rladder*rscale}
rpleg4 pleg4 pnode4 {2*rladder*rscale}
rprung0 pnode0 pnode1 {rladder*rscale}
rprung1 pnode1 pnode2 {rladder*rscale}
rprung2 pnode2 pnode3 {rladder*rscale}
rprung3 pnode3 pnode4 {rladder*rscale}
rpseries pnode4 refp {rseries*rscale}
rpup vdd refp {rout/pup*rscale}
rpdown refp vss {rout/pdown*rscale}

* refn ladder on the complement, so refn falls with the code
rnend nnode0 vss {2*rladder*rscale}
rnleg0 nleg0 nnode0 {2*rladder*rscale}
rnleg1 nleg1 nnode1 {2*rladder*rscale}
rnleg2 nleg2 nnode2 {2*rladder*rscale}
rnleg3 nleg3 nnode3 {2*rladder*rscale}
rnleg4 nleg4 nnode4 {2*rladder*rscale}
rnrung0 nnode0 nnode1 {rladder*rscale}
rnrung1 nnode1 nnode2 {rladder*rscale}
rnrung2 nnode2 nnode3 {rladder*rscale}
rnrung3 nnode3 nnode4 {rladder*rscale}
rnseries nnode4 refn {rseries*rscale}
rnup vdd refn {rout/nup*rscale}
rndown refn vss {rout/ndown*rscale}

* decoupling
* 100 fF hold each output against the kickback of the slicers' reference pairs
cdecouplep refp vss {100f*cscale}
cdecouplen refn vss {100f*cscale}

cwcode0_bar code0_bar vss {cwire}
cwcode1_bar code1_bar vss {cwire}
cwcode2_bar code2_bar vss {cwire}
cwcode3_bar code3_bar vss {cwire}
cwcode4_bar code4_bar vss {cwire}
cwpleg0 pleg0 vss {cwire}
cwpleg1 pleg1 vss {cwire}
cwpleg2 pleg2 vss {cwire}
cwpleg3 pleg3 vss {cwire}
cwpleg4 pleg4 vss {cwire}
cwnleg0 nleg0 vss {cwire}
cwnleg1 nleg1 vss {cwire}
cwnleg2 nleg2 vss {cwire}
cwnleg3 nleg3 vss {cwire}
cwnleg4 nleg4 vss {cwire}
cwpnode0 pnode0 vss {cwire}
cwpnode1 pnode1 vss {cwire}
cwpnode2 pnode2 vss {cwire}
cwpnode3 pnode3 vss {cwire}
cwpnode4 pnode4 vss {cwire}
cwnnode0 nnode0 vss {cwire}
cwnnode1 nnode1 vss {cwire}
cwnnode2 nnode2 vss {cwire}
cwnnode3 nnode3 vss {cwire}
cwnnode4 nnode4 vss {cwire}

.ends ref_dac
