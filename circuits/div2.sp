.subckt div2 clk clkb rst q qb vdd vss

* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* master takes the slave's inverted state while clk is low
* 2-fin stacks settle the master within half an 8 GHz cycle at ss
nmaster_in_up1 master_in_up slave_store vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmaster_in_up2 master_store clk master_in_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmaster_in_down2 master_store clkb master_in_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmaster_in_down1 master_in_down slave_store vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

* master reset gate
* 2-fin series pmos keeps the rise close to the fall
nmaster_nor_up1 master_nor_up rst vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nmaster_nor_up2 master_out master_store master_nor_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
* one fin pulls down against nothing but the wire
nmaster_nor_down1 master_out master_store vss vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmaster_nor_down2 master_out rst vss vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}

* master keeper while clk is high
* 1-fin keeper only holds the node against leakage
nmaster_keep_up1 master_keep_up master_out vdd vdd pmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmaster_keep_up2 master_store clkb master_keep_up vdd pmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmaster_keep_down2 master_store clk master_keep_down vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nmaster_keep_down1 master_keep_down master_out vss vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}

* slave passes the master while clk is high
* 2-fin stacks match the master's input stage
nslave_in_up1 slave_in_up master_out vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nslave_in_up2 slave_store clkb slave_in_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nslave_in_down2 slave_store clk slave_in_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nslave_in_down1 slave_in_down master_out vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

* slave reset gate
* same sizes as the master's reset gate
nslave_nor_up1 slave_nor_up rst vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nslave_nor_up2 slave_out slave_store slave_nor_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nslave_nor_down1 slave_out slave_store vss vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nslave_nor_down2 slave_out rst vss vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}

* slave keeper while clk is low
* 1-fin keeper, as in the master
nslave_keep_up1 slave_keep_up slave_out vdd vdd pmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nslave_keep_up2 slave_store clk slave_keep_up vdd pmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nslave_keep_down2 slave_store clkb slave_keep_down vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}
nslave_keep_down1 slave_keep_down slave_out vss vss nmos_lvt l=21n nfin=1 asej={1*918e-18} adej={1*918e-18} psej={1*122e-9} pdej={1*122e-9}

* outputs
* 3 fins drive the clock buffer that follows
nq_up q slave_store vdd vdd pmos_lvt l=21n nfin=3 asej={3*918e-18} adej={3*918e-18} psej={3*122e-9} pdej={3*122e-9}
nq_down q slave_store vss vss nmos_lvt l=21n nfin=3 asej={3*918e-18} adej={3*918e-18} psej={3*122e-9} pdej={3*122e-9}
nqb_up qb slave_out vdd vdd pmos_lvt l=21n nfin=3 asej={3*918e-18} adej={3*918e-18} psej={3*122e-9} pdej={3*122e-9}
nqb_down qb slave_out vss vss nmos_lvt l=21n nfin=3 asej={3*918e-18} adej={3*918e-18} psej={3*122e-9} pdej={3*122e-9}

cwire_master_in_up master_in_up vss {cwire}
cwire_master_in_down master_in_down vss {cwire}
cwire_master_store master_store vss {cwire}
cwire_master_nor_up master_nor_up vss {cwire}
cwire_master_out master_out vss {cwire}
cwire_master_keep_up master_keep_up vss {cwire}
cwire_master_keep_down master_keep_down vss {cwire}
cwire_slave_in_up slave_in_up vss {cwire}
cwire_slave_in_down slave_in_down vss {cwire}
cwire_slave_store slave_store vss {cwire}
cwire_slave_nor_up slave_nor_up vss {cwire}
cwire_slave_out slave_out vss {cwire}
cwire_slave_keep_up slave_keep_up vss {cwire}
cwire_slave_keep_down slave_keep_down vss {cwire}

.ends div2
