.subckt ref_dac code4 code3 code2 code1 code0 refp refn vdd vss params: low=0 high=0.15

* low and high are the levels at codes 0 and 31 for a 0.7 V supply. The strings divide vdd,
* so the levels scale with it and the common mode sits at 5/7 of vdd, which is vdd - 0.2 V at 0.7 V.
* The ctle output stays within 40 mV of that common mode at every corner, which moves the
* slicer_ref threshold gain by about 3%. Each string draws vdd/4 kohm, 0.12 mW at 0.7 V.
.param string=4k
.param segment={string*(high-low)/(62*0.7)}
.param pbottom={string*(0.5+low/2)/0.7}
.param ptop={string-pbottom-31*segment}
.param ntop={string*(0.2+low/2)/0.7}
.param nbottom={string-ntop-31*segment}

* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* code complements
* 2-fin inverters only drive switch gates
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

* refp string, tap 0 at the bottom, so refp rises with the code
rptop vdd ptap31 {ptop*rscale}
rp31 ptap31 ptap30 {segment*rscale}
rp30 ptap30 ptap29 {segment*rscale}
rp29 ptap29 ptap28 {segment*rscale}
rp28 ptap28 ptap27 {segment*rscale}
rp27 ptap27 ptap26 {segment*rscale}
rp26 ptap26 ptap25 {segment*rscale}
rp25 ptap25 ptap24 {segment*rscale}
rp24 ptap24 ptap23 {segment*rscale}
rp23 ptap23 ptap22 {segment*rscale}
rp22 ptap22 ptap21 {segment*rscale}
rp21 ptap21 ptap20 {segment*rscale}
rp20 ptap20 ptap19 {segment*rscale}
rp19 ptap19 ptap18 {segment*rscale}
rp18 ptap18 ptap17 {segment*rscale}
rp17 ptap17 ptap16 {segment*rscale}
rp16 ptap16 ptap15 {segment*rscale}
rp15 ptap15 ptap14 {segment*rscale}
rp14 ptap14 ptap13 {segment*rscale}
rp13 ptap13 ptap12 {segment*rscale}
rp12 ptap12 ptap11 {segment*rscale}
rp11 ptap11 ptap10 {segment*rscale}
rp10 ptap10 ptap9 {segment*rscale}
rp9 ptap9 ptap8 {segment*rscale}
rp8 ptap8 ptap7 {segment*rscale}
rp7 ptap7 ptap6 {segment*rscale}
rp6 ptap6 ptap5 {segment*rscale}
rp5 ptap5 ptap4 {segment*rscale}
rp4 ptap4 ptap3 {segment*rscale}
rp3 ptap3 ptap2 {segment*rscale}
rp2 ptap2 ptap1 {segment*rscale}
rp1 ptap1 ptap0 {segment*rscale}
rpbottom ptap0 vss {pbottom*rscale}

* refn string, tap 0 at the top, so refn falls with the code
rntop vdd ntap0 {ntop*rscale}
rn0 ntap0 ntap1 {segment*rscale}
rn1 ntap1 ntap2 {segment*rscale}
rn2 ntap2 ntap3 {segment*rscale}
rn3 ntap3 ntap4 {segment*rscale}
rn4 ntap4 ntap5 {segment*rscale}
rn5 ntap5 ntap6 {segment*rscale}
rn6 ntap6 ntap7 {segment*rscale}
rn7 ntap7 ntap8 {segment*rscale}
rn8 ntap8 ntap9 {segment*rscale}
rn9 ntap9 ntap10 {segment*rscale}
rn10 ntap10 ntap11 {segment*rscale}
rn11 ntap11 ntap12 {segment*rscale}
rn12 ntap12 ntap13 {segment*rscale}
rn13 ntap13 ntap14 {segment*rscale}
rn14 ntap14 ntap15 {segment*rscale}
rn15 ntap15 ntap16 {segment*rscale}
rn16 ntap16 ntap17 {segment*rscale}
rn17 ntap17 ntap18 {segment*rscale}
rn18 ntap18 ntap19 {segment*rscale}
rn19 ntap19 ntap20 {segment*rscale}
rn20 ntap20 ntap21 {segment*rscale}
rn21 ntap21 ntap22 {segment*rscale}
rn22 ntap22 ntap23 {segment*rscale}
rn23 ntap23 ntap24 {segment*rscale}
rn24 ntap24 ntap25 {segment*rscale}
rn25 ntap25 ntap26 {segment*rscale}
rn26 ntap26 ntap27 {segment*rscale}
rn27 ntap27 ntap28 {segment*rscale}
rn28 ntap28 ntap29 {segment*rscale}
rn29 ntap29 ntap30 {segment*rscale}
rn30 ntap30 ntap31 {segment*rscale}
rnbottom ntap31 vss {nbottom*rscale}

* refp tree, one level a code bit with code0 at the taps
* The taps sit near 0.45 to 0.55 V, where an nmos gated at vdd hardly conducts, so the switches are slvt pmos.
* 4 fins on the 32 and 16 switches of the lower levels and 8 fins above keep the tree near 13 kohm at ss.
npswitch0_0 plevel0_0 code0 ptap0 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_1 plevel0_0 code0_bar ptap1 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_2 plevel0_1 code0 ptap2 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_3 plevel0_1 code0_bar ptap3 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_4 plevel0_2 code0 ptap4 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_5 plevel0_2 code0_bar ptap5 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_6 plevel0_3 code0 ptap6 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_7 plevel0_3 code0_bar ptap7 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_8 plevel0_4 code0 ptap8 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_9 plevel0_4 code0_bar ptap9 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_10 plevel0_5 code0 ptap10 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_11 plevel0_5 code0_bar ptap11 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_12 plevel0_6 code0 ptap12 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_13 plevel0_6 code0_bar ptap13 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_14 plevel0_7 code0 ptap14 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_15 plevel0_7 code0_bar ptap15 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_16 plevel0_8 code0 ptap16 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_17 plevel0_8 code0_bar ptap17 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_18 plevel0_9 code0 ptap18 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_19 plevel0_9 code0_bar ptap19 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_20 plevel0_10 code0 ptap20 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_21 plevel0_10 code0_bar ptap21 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_22 plevel0_11 code0 ptap22 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_23 plevel0_11 code0_bar ptap23 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_24 plevel0_12 code0 ptap24 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_25 plevel0_12 code0_bar ptap25 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_26 plevel0_13 code0 ptap26 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_27 plevel0_13 code0_bar ptap27 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_28 plevel0_14 code0 ptap28 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_29 plevel0_14 code0_bar ptap29 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_30 plevel0_15 code0 ptap30 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch0_31 plevel0_15 code0_bar ptap31 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_0 plevel1_0 code1 plevel0_0 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_1 plevel1_0 code1_bar plevel0_1 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_2 plevel1_1 code1 plevel0_2 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_3 plevel1_1 code1_bar plevel0_3 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_4 plevel1_2 code1 plevel0_4 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_5 plevel1_2 code1_bar plevel0_5 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_6 plevel1_3 code1 plevel0_6 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_7 plevel1_3 code1_bar plevel0_7 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_8 plevel1_4 code1 plevel0_8 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_9 plevel1_4 code1_bar plevel0_9 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_10 plevel1_5 code1 plevel0_10 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_11 plevel1_5 code1_bar plevel0_11 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_12 plevel1_6 code1 plevel0_12 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_13 plevel1_6 code1_bar plevel0_13 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_14 plevel1_7 code1 plevel0_14 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch1_15 plevel1_7 code1_bar plevel0_15 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
npswitch2_0 plevel2_0 code2 plevel1_0 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch2_1 plevel2_0 code2_bar plevel1_1 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch2_2 plevel2_1 code2 plevel1_2 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch2_3 plevel2_1 code2_bar plevel1_3 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch2_4 plevel2_2 code2 plevel1_4 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch2_5 plevel2_2 code2_bar plevel1_5 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch2_6 plevel2_3 code2 plevel1_6 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch2_7 plevel2_3 code2_bar plevel1_7 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch3_0 plevel3_0 code3 plevel2_0 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch3_1 plevel3_0 code3_bar plevel2_1 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch3_2 plevel3_1 code3 plevel2_2 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch3_3 plevel3_1 code3_bar plevel2_3 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch4_0 refp code4 plevel3_0 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
npswitch4_1 refp code4_bar plevel3_1 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}

* refn tree, switches as in the refp tree
nnswitch0_0 nlevel0_0 code0 ntap0 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_1 nlevel0_0 code0_bar ntap1 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_2 nlevel0_1 code0 ntap2 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_3 nlevel0_1 code0_bar ntap3 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_4 nlevel0_2 code0 ntap4 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_5 nlevel0_2 code0_bar ntap5 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_6 nlevel0_3 code0 ntap6 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_7 nlevel0_3 code0_bar ntap7 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_8 nlevel0_4 code0 ntap8 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_9 nlevel0_4 code0_bar ntap9 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_10 nlevel0_5 code0 ntap10 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_11 nlevel0_5 code0_bar ntap11 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_12 nlevel0_6 code0 ntap12 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_13 nlevel0_6 code0_bar ntap13 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_14 nlevel0_7 code0 ntap14 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_15 nlevel0_7 code0_bar ntap15 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_16 nlevel0_8 code0 ntap16 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_17 nlevel0_8 code0_bar ntap17 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_18 nlevel0_9 code0 ntap18 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_19 nlevel0_9 code0_bar ntap19 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_20 nlevel0_10 code0 ntap20 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_21 nlevel0_10 code0_bar ntap21 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_22 nlevel0_11 code0 ntap22 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_23 nlevel0_11 code0_bar ntap23 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_24 nlevel0_12 code0 ntap24 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_25 nlevel0_12 code0_bar ntap25 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_26 nlevel0_13 code0 ntap26 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_27 nlevel0_13 code0_bar ntap27 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_28 nlevel0_14 code0 ntap28 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_29 nlevel0_14 code0_bar ntap29 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_30 nlevel0_15 code0 ntap30 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch0_31 nlevel0_15 code0_bar ntap31 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_0 nlevel1_0 code1 nlevel0_0 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_1 nlevel1_0 code1_bar nlevel0_1 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_2 nlevel1_1 code1 nlevel0_2 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_3 nlevel1_1 code1_bar nlevel0_3 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_4 nlevel1_2 code1 nlevel0_4 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_5 nlevel1_2 code1_bar nlevel0_5 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_6 nlevel1_3 code1 nlevel0_6 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_7 nlevel1_3 code1_bar nlevel0_7 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_8 nlevel1_4 code1 nlevel0_8 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_9 nlevel1_4 code1_bar nlevel0_9 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_10 nlevel1_5 code1 nlevel0_10 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_11 nlevel1_5 code1_bar nlevel0_11 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_12 nlevel1_6 code1 nlevel0_12 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_13 nlevel1_6 code1_bar nlevel0_13 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_14 nlevel1_7 code1 nlevel0_14 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch1_15 nlevel1_7 code1_bar nlevel0_15 vdd pmos_slvt l=21n nfin=4 asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}
nnswitch2_0 nlevel2_0 code2 nlevel1_0 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch2_1 nlevel2_0 code2_bar nlevel1_1 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch2_2 nlevel2_1 code2 nlevel1_2 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch2_3 nlevel2_1 code2_bar nlevel1_3 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch2_4 nlevel2_2 code2 nlevel1_4 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch2_5 nlevel2_2 code2_bar nlevel1_5 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch2_6 nlevel2_3 code2 nlevel1_6 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch2_7 nlevel2_3 code2_bar nlevel1_7 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch3_0 nlevel3_0 code3 nlevel2_0 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch3_1 nlevel3_0 code3_bar nlevel2_1 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch3_2 nlevel3_1 code3 nlevel2_2 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch3_3 nlevel3_1 code3_bar nlevel2_3 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch4_0 refn code4 nlevel3_0 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}
nnswitch4_1 refn code4_bar nlevel3_1 vdd pmos_slvt l=21n nfin=8 asej={8*918e-18} adej={8*918e-18} psej={8*122e-9} pdej={8*122e-9}

* decoupling
* 100 fF hold each output against the kickback of the slicers' reference pairs
cdecouplep refp vss {100f*cscale}
cdecouplen refn vss {100f*cscale}

cwcode0_bar code0_bar vss {cwire}
cwcode1_bar code1_bar vss {cwire}
cwcode2_bar code2_bar vss {cwire}
cwcode3_bar code3_bar vss {cwire}
cwcode4_bar code4_bar vss {cwire}
cwptap0 ptap0 vss {cwire}
cwptap1 ptap1 vss {cwire}
cwptap2 ptap2 vss {cwire}
cwptap3 ptap3 vss {cwire}
cwptap4 ptap4 vss {cwire}
cwptap5 ptap5 vss {cwire}
cwptap6 ptap6 vss {cwire}
cwptap7 ptap7 vss {cwire}
cwptap8 ptap8 vss {cwire}
cwptap9 ptap9 vss {cwire}
cwptap10 ptap10 vss {cwire}
cwptap11 ptap11 vss {cwire}
cwptap12 ptap12 vss {cwire}
cwptap13 ptap13 vss {cwire}
cwptap14 ptap14 vss {cwire}
cwptap15 ptap15 vss {cwire}
cwptap16 ptap16 vss {cwire}
cwptap17 ptap17 vss {cwire}
cwptap18 ptap18 vss {cwire}
cwptap19 ptap19 vss {cwire}
cwptap20 ptap20 vss {cwire}
cwptap21 ptap21 vss {cwire}
cwptap22 ptap22 vss {cwire}
cwptap23 ptap23 vss {cwire}
cwptap24 ptap24 vss {cwire}
cwptap25 ptap25 vss {cwire}
cwptap26 ptap26 vss {cwire}
cwptap27 ptap27 vss {cwire}
cwptap28 ptap28 vss {cwire}
cwptap29 ptap29 vss {cwire}
cwptap30 ptap30 vss {cwire}
cwptap31 ptap31 vss {cwire}
cwplevel0_0 plevel0_0 vss {cwire}
cwplevel0_1 plevel0_1 vss {cwire}
cwplevel0_2 plevel0_2 vss {cwire}
cwplevel0_3 plevel0_3 vss {cwire}
cwplevel0_4 plevel0_4 vss {cwire}
cwplevel0_5 plevel0_5 vss {cwire}
cwplevel0_6 plevel0_6 vss {cwire}
cwplevel0_7 plevel0_7 vss {cwire}
cwplevel0_8 plevel0_8 vss {cwire}
cwplevel0_9 plevel0_9 vss {cwire}
cwplevel0_10 plevel0_10 vss {cwire}
cwplevel0_11 plevel0_11 vss {cwire}
cwplevel0_12 plevel0_12 vss {cwire}
cwplevel0_13 plevel0_13 vss {cwire}
cwplevel0_14 plevel0_14 vss {cwire}
cwplevel0_15 plevel0_15 vss {cwire}
cwplevel1_0 plevel1_0 vss {cwire}
cwplevel1_1 plevel1_1 vss {cwire}
cwplevel1_2 plevel1_2 vss {cwire}
cwplevel1_3 plevel1_3 vss {cwire}
cwplevel1_4 plevel1_4 vss {cwire}
cwplevel1_5 plevel1_5 vss {cwire}
cwplevel1_6 plevel1_6 vss {cwire}
cwplevel1_7 plevel1_7 vss {cwire}
cwplevel2_0 plevel2_0 vss {cwire}
cwplevel2_1 plevel2_1 vss {cwire}
cwplevel2_2 plevel2_2 vss {cwire}
cwplevel2_3 plevel2_3 vss {cwire}
cwplevel3_0 plevel3_0 vss {cwire}
cwplevel3_1 plevel3_1 vss {cwire}
cwntap0 ntap0 vss {cwire}
cwntap1 ntap1 vss {cwire}
cwntap2 ntap2 vss {cwire}
cwntap3 ntap3 vss {cwire}
cwntap4 ntap4 vss {cwire}
cwntap5 ntap5 vss {cwire}
cwntap6 ntap6 vss {cwire}
cwntap7 ntap7 vss {cwire}
cwntap8 ntap8 vss {cwire}
cwntap9 ntap9 vss {cwire}
cwntap10 ntap10 vss {cwire}
cwntap11 ntap11 vss {cwire}
cwntap12 ntap12 vss {cwire}
cwntap13 ntap13 vss {cwire}
cwntap14 ntap14 vss {cwire}
cwntap15 ntap15 vss {cwire}
cwntap16 ntap16 vss {cwire}
cwntap17 ntap17 vss {cwire}
cwntap18 ntap18 vss {cwire}
cwntap19 ntap19 vss {cwire}
cwntap20 ntap20 vss {cwire}
cwntap21 ntap21 vss {cwire}
cwntap22 ntap22 vss {cwire}
cwntap23 ntap23 vss {cwire}
cwntap24 ntap24 vss {cwire}
cwntap25 ntap25 vss {cwire}
cwntap26 ntap26 vss {cwire}
cwntap27 ntap27 vss {cwire}
cwntap28 ntap28 vss {cwire}
cwntap29 ntap29 vss {cwire}
cwntap30 ntap30 vss {cwire}
cwntap31 ntap31 vss {cwire}
cwnlevel0_0 nlevel0_0 vss {cwire}
cwnlevel0_1 nlevel0_1 vss {cwire}
cwnlevel0_2 nlevel0_2 vss {cwire}
cwnlevel0_3 nlevel0_3 vss {cwire}
cwnlevel0_4 nlevel0_4 vss {cwire}
cwnlevel0_5 nlevel0_5 vss {cwire}
cwnlevel0_6 nlevel0_6 vss {cwire}
cwnlevel0_7 nlevel0_7 vss {cwire}
cwnlevel0_8 nlevel0_8 vss {cwire}
cwnlevel0_9 nlevel0_9 vss {cwire}
cwnlevel0_10 nlevel0_10 vss {cwire}
cwnlevel0_11 nlevel0_11 vss {cwire}
cwnlevel0_12 nlevel0_12 vss {cwire}
cwnlevel0_13 nlevel0_13 vss {cwire}
cwnlevel0_14 nlevel0_14 vss {cwire}
cwnlevel0_15 nlevel0_15 vss {cwire}
cwnlevel1_0 nlevel1_0 vss {cwire}
cwnlevel1_1 nlevel1_1 vss {cwire}
cwnlevel1_2 nlevel1_2 vss {cwire}
cwnlevel1_3 nlevel1_3 vss {cwire}
cwnlevel1_4 nlevel1_4 vss {cwire}
cwnlevel1_5 nlevel1_5 vss {cwire}
cwnlevel1_6 nlevel1_6 vss {cwire}
cwnlevel1_7 nlevel1_7 vss {cwire}
cwnlevel2_0 nlevel2_0 vss {cwire}
cwnlevel2_1 nlevel2_1 vss {cwire}
cwnlevel2_2 nlevel2_2 vss {cwire}
cwnlevel2_3 nlevel2_3 vss {cwire}
cwnlevel3_0 nlevel3_0 vss {cwire}
cwnlevel3_1 nlevel3_1 vss {cwire}

.ends ref_dac
