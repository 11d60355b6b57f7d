.subckt pi ip in qp qn code5 code4 code3 code2 code1 code0 outp outn nbias vdd vss

.subckt pi_inverter a y vdd vss params: fins=1
* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* fins follow the gate load, up to the transmission gates of the largest cell
npull y a vdd vdd pmos_lvt l=21n nfin={fins} asej={fins*918e-18} adej={fins*918e-18} psej={fins*122e-9} pdej={fins*122e-9}
ndrop y a vss vss nmos_lvt l=21n nfin={fins} asej={fins*918e-18} adej={fins*918e-18} psej={fins*122e-9} pdej={fins*122e-9}
.ends pi_inverter

.subckt pi_nand a b y vdd vss
* 16 fins hold each decode line within 0.1 V of its rail while a carry dumps the switch and
* replica gates of every cell onto it. With 4 fins the largest cell's switch gates took over
* 100 ps to settle at ss, and clk_cmos lost clock edges after the carry under mismatch.
npulla y a vdd vdd pmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
npullb y b vdd vdd pmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
ndropa y a stack vss nmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
ndropb stack b vss vss nmos_lvt l=21n nfin=16 asej={16*918e-18} adej={16*918e-18} psej={16*122e-9} pdej={16*122e-9}
cwstack stack vss {cwire}
.ends pi_nand

.subckt pi_pass zero one sel selb y vdd vss params: fins=1
* transmission gates, y = one when sel is high, else zero
* fins follow the weight of the cell whose switch gates y drives
nzeron zero selb y vss nmos_lvt l=21n nfin={fins} asej={fins*918e-18} adej={fins*918e-18} psej={fins*122e-9} pdej={fins*122e-9}
nzerop zero sel y vdd pmos_lvt l=21n nfin={fins} asej={fins*918e-18} adej={fins*918e-18} psej={fins*122e-9} pdej={fins*122e-9}
nonen one sel y vss nmos_lvt l=21n nfin={fins} asej={fins*918e-18} adej={fins*918e-18} psej={fins*122e-9} pdej={fins*122e-9}
nonep one selb y vdd pmos_lvt l=21n nfin={fins} asej={fins*918e-18} adej={fins*918e-18} psej={fins*122e-9} pdej={fins*122e-9}
.ends pi_pass

.subckt pi_select d0 d1 d2 d3 q0 q0b bit bitb ipos ineg qpos qneg seli selq vdd vss params: fins=1
* a set bit moves the cell one phase later, to P(q+1)
xipos d0 d3 bit bitb ipos vdd vss pi_pass fins={fins}
xqpos d1 d0 bit bitb qpos vdd vss pi_pass fins={fins}
xineg d2 d1 bit bitb ineg vdd vss pi_pass fins={fins}
xqneg d3 d2 bit bitb qneg vdd vss pi_pass fins={fins}
xseli q0b q0 bit bitb seli vdd vss pi_pass fins={fins}
xselq q0 q0b bit bitb selq vdd vss pi_pass fins={fins}
.ends pi_select

.subckt pi_cell ip in qp qn ipos ineg qpos qneg seli selq outp outn nbias vdd vss params: units=1
* ipos, ineg, qpos and qneg are active low and one-hot, seli or selq is high for the pair in use

* shared tail, 2 fins and 14 uA a unit, so that loads of half the resistance keep the swing
* while the output pole moves past 8 GHz
ntail common nbias vss vss nmos_lvt l=21n nfin={2*units} asej={2*units*918e-18} adej={2*units*918e-18} psej={2*units*122e-9} pdej={2*units*122e-9}

* input pairs, one fin a unit keeps them near linear over the 0.1 V peak input
ninp drainip ip common vss nmos_lvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
ninn drainin in common vss nmos_lvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nqnp drainqp qp common vss nmos_lvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nqnn drainqn qn common vss nmos_lvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}

* select switches, pmos slvt because an nmos gated at vdd is near threshold at ss,
* 1 fin a unit because their drains are most of the output node's junction, and they
* drop up to 0.2 V at ss when a cell steers its whole current to one side
nipos1 drainip ipos outn vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nipos2 drainin ipos outp vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nineg1 drainip ineg outp vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nineg2 drainin ineg outn vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nqpos1 drainqp qpos outn vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nqpos2 drainqn qpos outp vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nqneg1 drainqp qneg outp vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nqneg2 drainqn qneg outn vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}

* the idle pair's drains are tied to the common source, so it carries no current and no node
* floats, and one fin is enough since the ties only move the drain charge
ntieip drainip selq common vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
ntiein drainin selq common vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
ntieqp drainqp seli common vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
ntieqn drainqn seli common vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}

cwcommon common vss {cwire}
cwdrainip drainip vss {cwire}
cwdrainin drainin vss {cwire}
cwdrainqp drainqp vss {cwire}
cwdrainqn drainqn vss {cwire}
.ends pi_cell

.subckt pi_replica ip in qp qn seli selq dumpp dumpn nbias vdd vss params: units=1
* the pairs of pi_cell, using the pair that the cell leaves idle, into a dummy load
ntail common nbias vss vss nmos_lvt l=21n nfin={2*units} asej={2*units*918e-18} adej={2*units*918e-18} psej={2*units*122e-9} pdej={2*units*122e-9}
ninp drainip ip common vss nmos_lvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
ninn drainin in common vss nmos_lvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nqnp drainqp qp common vss nmos_lvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nqnn drainqn qn common vss nmos_lvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nipass1 drainip seli dumpn vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nipass2 drainin seli dumpp vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nqpass1 drainqp selq dumpn vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
nqpass2 drainqn selq dumpp vdd pmos_slvt l=21n nfin={units} asej={units*918e-18} adej={units*918e-18} psej={units*122e-9} pdej={units*122e-9}
ntieip drainip seli common vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
ntiein drainin seli common vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
ntieqp drainqp selq common vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
ntieqn drainqn selq common vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
cwcommon common vss {cwire}
cwdrainip drainip vss {cwire}
cwdrainin drainin vss {cwire}
cwdrainqp drainqp vss {cwire}
cwdrainqn drainqn vss {cwire}
.ends pi_replica

* code inverters, those of the quadrant bits sized for the decode gates and the select lines
xq1b code5 q1b vdd vss pi_inverter fins=8
xq0b code4 q0b vdd vss pi_inverter fins=16
xq0 q0b q0 vdd vss pi_inverter fins=16
xk3b code3 k3b vdd vss pi_inverter fins=4
xk2b code2 k2b vdd vss pi_inverter fins=2
xk1b code1 k1b vdd vss pi_inverter fins=1
xk0b code0 k0b vdd vss pi_inverter fins=1

* quadrant decode, active low and one-hot: d0 I, d1 Q, d2 IB, d3 QB
xd0 q1b q0b d0 vdd vss pi_nand
xd1 q1b code4 d1 vdd vss pi_nand
xd2 code5 q0b d2 vdd vss pi_nand
xd3 code5 code4 d3 vdd vss pi_nand

* selects of the binary cells
xselect0 d0 d1 d2 d3 q0 q0b code0 k0b ipos0 ineg0 qpos0 qneg0 seli0 selq0 vdd vss pi_select fins=1
xselect1 d0 d1 d2 d3 q0 q0b code1 k1b ipos1 ineg1 qpos1 qneg1 seli1 selq1 vdd vss pi_select fins=1
xselect2 d0 d1 d2 d3 q0 q0b code2 k2b ipos2 ineg2 qpos2 qneg2 seli2 selq2 vdd vss pi_select fins=2
xselect3 d0 d1 d2 d3 q0 q0b code3 k3b ipos3 ineg3 qpos3 qneg3 seli3 selq3 vdd vss pi_select fins=4

* weighted cells
xcellu ip in qp qn d0 d2 d1 d3 q0b q0 outp outn nbias vdd vss pi_cell units=1
xcell0 ip in qp qn ipos0 ineg0 qpos0 qneg0 seli0 selq0 outp outn nbias vdd vss pi_cell units=1
xcell1 ip in qp qn ipos1 ineg1 qpos1 qneg1 seli1 selq1 outp outn nbias vdd vss pi_cell units=2
xcell2 ip in qp qn ipos2 ineg2 qpos2 qneg2 seli2 selq2 outp outn nbias vdd vss pi_cell units=4
xcell3 ip in qp qn ipos3 ineg3 qpos3 qneg3 seli3 selq3 outp outn nbias vdd vss pi_cell units=8

* replicas keep the load on ip, in, qp and qn independent of the code
xreplicau ip in qp qn q0b q0 dumpp dumpn nbias vdd vss pi_replica units=1
xreplica0 ip in qp qn seli0 selq0 dumpp dumpn nbias vdd vss pi_replica units=1
xreplica1 ip in qp qn seli1 selq1 dumpp dumpn nbias vdd vss pi_replica units=2
xreplica2 ip in qp qn seli2 selq2 dumpp dumpn nbias vdd vss pi_replica units=4
xreplica3 ip in qp qn seli3 selq3 dumpp dumpn nbias vdd vss pi_replica units=8

* loads, 0.34 V at the full 224 uA, which the pairs never switch to one side, and 0.15 Vppd
* at k = 8 at ss. With 3 kohm the junctions of the switches held the output pole near 3 GHz.
rloadp vdd outp {1.5k*rscale}
rloadn vdd outn {1.5k*rscale}
rdumpp vdd dumpp {1.5k*rscale}
rdumpn vdd dumpn {1.5k*rscale}

cwq1b q1b vss {cwire}
cwq0b q0b vss {cwire}
cwq0 q0 vss {cwire}
cwd0 d0 vss {cwire}
cwd1 d1 vss {cwire}
cwd2 d2 vss {cwire}
cwd3 d3 vss {cwire}
cwk3b k3b vss {cwire}
cwk2b k2b vss {cwire}
cwk1b k1b vss {cwire}
cwk0b k0b vss {cwire}
cwipos0 ipos0 vss {cwire}
cwineg0 ineg0 vss {cwire}
cwqpos0 qpos0 vss {cwire}
cwqneg0 qneg0 vss {cwire}
cwseli0 seli0 vss {cwire}
cwselq0 selq0 vss {cwire}
cwipos1 ipos1 vss {cwire}
cwineg1 ineg1 vss {cwire}
cwqpos1 qpos1 vss {cwire}
cwqneg1 qneg1 vss {cwire}
cwseli1 seli1 vss {cwire}
cwselq1 selq1 vss {cwire}
cwipos2 ipos2 vss {cwire}
cwineg2 ineg2 vss {cwire}
cwqpos2 qpos2 vss {cwire}
cwqneg2 qneg2 vss {cwire}
cwseli2 seli2 vss {cwire}
cwselq2 selq2 vss {cwire}
cwipos3 ipos3 vss {cwire}
cwineg3 ineg3 vss {cwire}
cwqpos3 qpos3 vss {cwire}
cwqneg3 qneg3 vss {cwire}
cwseli3 seli3 vss {cwire}
cwselq3 selq3 vss {cwire}
cwdumpp dumpp vss {cwire}
cwdumpn dumpn vss {cwire}

.ends pi
