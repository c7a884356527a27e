* Row and bitline drivers at rest

* SEL latch, open while HOLD is low
.nodeset v(xselect.holdb)={vdd} v(xselect.selb)={vdd-idle_sel} v(xselect.sel_q)={idle_sel}

* D latches, open while HOLD is low
.nodeset v(xwrite0.latch)={idle_even} v(xwrite0.datab)={vdd-idle_even}
.nodeset v(xwrite1.latch)={idle_odd} v(xwrite1.datab)={vdd-idle_odd}
.nodeset v(xwrite2.latch)={idle_even} v(xwrite2.datab)={vdd-idle_even}
.nodeset v(xwrite3.latch)={idle_odd} v(xwrite3.datab)={vdd-idle_odd}
.nodeset v(xwrite4.latch)={idle_even} v(xwrite4.datab)={vdd-idle_even}
.nodeset v(xwrite5.latch)={idle_odd} v(xwrite5.datab)={vdd-idle_odd}
.nodeset v(xwrite6.latch)={idle_even} v(xwrite6.datab)={vdd-idle_even}
.nodeset v(xwrite7.latch)={idle_odd} v(xwrite7.datab)={vdd-idle_odd}
.nodeset v(xwrite8.latch)={idle_even} v(xwrite8.datab)={vdd-idle_even}
.nodeset v(xwrite9.latch)={idle_odd} v(xwrite9.datab)={vdd-idle_odd}
.nodeset v(xwrite10.latch)={idle_even} v(xwrite10.datab)={vdd-idle_even}
.nodeset v(xwrite11.latch)={idle_odd} v(xwrite11.datab)={vdd-idle_odd}
.nodeset v(xwrite12.latch)={idle_even} v(xwrite12.datab)={vdd-idle_even}
.nodeset v(xwrite13.latch)={idle_odd} v(xwrite13.datab)={vdd-idle_odd}
.nodeset v(xwrite14.latch)={idle_even} v(xwrite14.datab)={vdd-idle_even}
.nodeset v(xwrite15.latch)={idle_odd} v(xwrite15.datab)={vdd-idle_odd}
