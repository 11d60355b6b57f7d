.subckt demux2 d clk clkb q0 q1 vdd vss

* q0 takes the bit that d holds at the falling edge of clk and q1 the bit at the
* next rising edge. Both outputs change just after clk rises and hold until the
* next rising edge, so q0 is always the earlier bit of the pair.

* The latches are dynamic clocked inverters with the clock devices next to the
* output, so that two in a row cannot race while clk and clkb overlap. The outputs
* float while clk is low, and leakage at ss (about 2 nA a fin) moves them by about
* 10 mV in half a 1 GHz cycle.
* 2-fin stacks for the 8 Gb/s input of the first stage at ss

* junctions a fin span one 27 nm fin pitch by the 34 nm between gates on their 54 nm pitch,
* so asej and adej are 918e-18 m2 a fin and psej and pdej the whole 122 nm edge, because the
* cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)

* late bit, master open while clk is low
nlate_master_up1 late_master_up d vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nlate_master_up2 late_master clk late_master_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nlate_master_down2 late_master clkb late_master_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nlate_master_down1 late_master_down d vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

* late bit, slave open while clk is high
nlate_slave_up1 late_slave_up late_master vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nlate_slave_up2 q1 clkb late_slave_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nlate_slave_down2 q1 clk late_slave_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nlate_slave_down1 late_slave_down late_master vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

* early bit input inverter, so that the early path has four inversions like the
* late path's two; it sits ahead of the first latch, where it cannot cause a race
nearly_input_up early_input d vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nearly_input_down early_input d vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

* early bit, master open while clk is high
nearly_master_up1 early_master_up early_input vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nearly_master_up2 early_master clkb early_master_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nearly_master_down2 early_master clk early_master_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nearly_master_down1 early_master_down early_input vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

* early bit, slave open while clk is low
nearly_slave_up1 early_slave_up early_master vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nearly_slave_up2 early_slave clk early_slave_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nearly_slave_down2 early_slave clkb early_slave_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nearly_slave_down1 early_slave_down early_master vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

* early bit held until clk rises, so q0 and q1 move together
nearly_hold_up1 early_hold_up early_slave vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nearly_hold_up2 q0 clkb early_hold_up vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nearly_hold_down2 q0 clk early_hold_down vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}
nearly_hold_down1 early_hold_down early_slave vss vss nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}

cwire_late_master_up late_master_up vss {cwire}
cwire_late_master late_master vss {cwire}
cwire_late_master_down late_master_down vss {cwire}
cwire_late_slave_up late_slave_up vss {cwire}
cwire_late_slave_down late_slave_down vss {cwire}
cwire_early_input early_input vss {cwire}
cwire_early_master_up early_master_up vss {cwire}
cwire_early_master early_master vss {cwire}
cwire_early_master_down early_master_down vss {cwire}
cwire_early_slave_up early_slave_up vss {cwire}
cwire_early_slave early_slave vss {cwire}
cwire_early_slave_down early_slave_down vss {cwire}
cwire_early_hold_up early_hold_up vss {cwire}
cwire_early_hold_down early_hold_down vss {cwire}

.ends demux2
