* Write path at rest

* Control at rest
* The run flag is bistable while CLK is low, so it is forced. The input latches are open and only guessed.
.ic v(xdut.xcontrol.run_q)=0 v(xdut.xcontrol.run_qb)={vdd}
.nodeset v(xdut.xcontrol.clk_b)={vdd} v(xdut.xcontrol.clk_i)=0 v(xdut.hold)=0 v(xdut.xcontrol.hold_b)={vdd} v(xdut.xcontrol.hold_local)=0
.nodeset v(xdut.xcontrol.we_x)={idle_we} v(xdut.xcontrol.we_q)={idle_we} v(xdut.xcontrol.we_qb)={vdd-idle_we}
.nodeset v(xdut.xcontrol.re_x)=0 v(xdut.xcontrol.re_q)=0 v(xdut.xcontrol.re_qb)={vdd}
.nodeset v(xdut.xcontrol.boost_x)={boost_level} v(xdut.xcontrol.boost_en_q)={boost_level} v(xdut.xcontrol.boost_en_qb)={vdd-boost_level}
.nodeset v(xdut.xcontrol.sic_x)={sic_level} v(xdut.xcontrol.sic_en_q)={sic_level} v(xdut.xcontrol.sic_en_qb)={vdd-sic_level}
.nodeset v(xdut.xcontrol.boost_b)={vdd-boost_level} v(xdut.boost)={boost_level} v(xdut.sic)={sic_level}
.nodeset v(xdut.xcontrol.armed)={vdd} v(xdut.xcontrol.seen)=0 v(xdut.xcontrol.go_b)={vdd-idle_we} v(xdut.xcontrol.go)={idle_we}
.nodeset v(xdut.xcontrol.set_b)={vdd} v(xdut.xcontrol.end_b)={vdd} v(xdut.xcontrol.run_held)=0
.nodeset v(xdut.xcontrol.run_fast_b)={vdd} v(xdut.run)=0 v(xdut.xcontrol.wwl_b)={vdd} v(xdut.wwl_en)=0
.nodeset v(xdut.xcontrol.t2_done_b)={vdd} v(xdut.xcontrol.float_b)={vdd} v(xdut.float)=0 v(xdut.xcontrol.hdr_b)={vdd} v(xdut.hdr_off)=0 v(xdut.xcontrol.float_late_b)={vdd} v(xdut.xcontrol.float_late)=0
.nodeset v(xdut.xcontrol.boost_enable_b)={vdd} v(xdut.xcontrol.boost_enable)=0 v(xdut.xcontrol.boost_term_b)={vdd}
.nodeset v(xdut.xcontrol.plain_term_b)={vdd} v(xdut.bl_en)=0 v(xdut.xcontrol.bl_off)={vdd} v(xdut.xcontrol.pre_b)=0 v(xdut.pre)={vdd}
.nodeset v(xdut.xcontrol.pch_b)={vdd} v(pch_n)=0 v(xdut.xcontrol.rwl_b)={vdd} v(rwl_en)=0 v(rwl_enb)={vdd}

* Gate stacks of the control
* Without them Newton's first pass fails at ss_cold, 1.20 V, and gmin stepping takes over.
.nodeset v(xdut.xcontrol.armed_sp)={vdd} v(xdut.xcontrol.boostterm_sp)={vdd} v(xdut.xcontrol.pchn_s1)={vdd} v(xdut.xcontrol.plainterm_sp)={vdd} v(xdut.xcontrol.runx_sp)={vdd} v(xdut.xcontrol.wwlx_sp)={vdd}
.nodeset v(xdut.xcontrol.armed_sa)=0 v(xdut.xcontrol.bl_s1)=0 v(xdut.xcontrol.boostenn_s1)=0 v(xdut.xcontrol.boostenn_s2)=0 v(xdut.xcontrol.boostn_s1)=0 v(xdut.xcontrol.boostterm_sn)=0
.nodeset v(xdut.xcontrol.floatn_s1)=0 v(xdut.xcontrol.floatn_s2)=0 v(xdut.xcontrol.gon_s1)=0 v(xdut.xcontrol.hdrn_s1)=0 v(xdut.xcontrol.hdrn_s2)=0
.nodeset v(xdut.xcontrol.hdrn_s3)=0 v(xdut.xcontrol.hold_s1)=0 v(xdut.xcontrol.plainterm_s1)=0 v(xdut.xcontrol.plainterm_s2)=0 v(xdut.xcontrol.plainterm_s3)=0 v(xdut.xcontrol.pren_s1)=0
.nodeset v(xdut.xcontrol.pren_s2)=0 v(xdut.xcontrol.runq_s1)=0 v(xdut.xcontrol.runqb_s1)=0 v(xdut.xcontrol.runx_s1)=0 v(xdut.xcontrol.rwln_s1)=0 v(xdut.xcontrol.rwln_s2)=0
.nodeset v(xdut.xcontrol.set_s1)=0 v(xdut.xcontrol.wwlx_s1)=0 v(xdut.xcontrol.wwlx_sg)=0

* SEL latch, open while HOLD is low
.nodeset v(xdut.xselect.holdb)={vdd} v(xdut.xselect.selb)={vdd-idle_sel} v(xdut.xselect.sel_q)={idle_sel}

* D latches, open while HOLD is low
.nodeset v(xdut.xwrite0.latch)={idle_even} v(xdut.xwrite0.datab)={vdd-idle_even}
.nodeset v(xdut.xwrite1.latch)={idle_odd} v(xdut.xwrite1.datab)={vdd-idle_odd}
.nodeset v(xdut.xwrite2.latch)={idle_even} v(xdut.xwrite2.datab)={vdd-idle_even}
.nodeset v(xdut.xwrite3.latch)={idle_odd} v(xdut.xwrite3.datab)={vdd-idle_odd}
.nodeset v(xdut.xwrite4.latch)={idle_even} v(xdut.xwrite4.datab)={vdd-idle_even}
.nodeset v(xdut.xwrite5.latch)={idle_odd} v(xdut.xwrite5.datab)={vdd-idle_odd}
.nodeset v(xdut.xwrite6.latch)={idle_even} v(xdut.xwrite6.datab)={vdd-idle_even}
.nodeset v(xdut.xwrite7.latch)={idle_odd} v(xdut.xwrite7.datab)={vdd-idle_odd}
.nodeset v(xdut.xwrite8.latch)={idle_even} v(xdut.xwrite8.datab)={vdd-idle_even}
.nodeset v(xdut.xwrite9.latch)={idle_odd} v(xdut.xwrite9.datab)={vdd-idle_odd}
.nodeset v(xdut.xwrite10.latch)={idle_even} v(xdut.xwrite10.datab)={vdd-idle_even}
.nodeset v(xdut.xwrite11.latch)={idle_odd} v(xdut.xwrite11.datab)={vdd-idle_odd}
.nodeset v(xdut.xwrite12.latch)={idle_even} v(xdut.xwrite12.datab)={vdd-idle_even}
.nodeset v(xdut.xwrite13.latch)={idle_odd} v(xdut.xwrite13.datab)={vdd-idle_odd}
.nodeset v(xdut.xwrite14.latch)={idle_even} v(xdut.xwrite14.datab)={vdd-idle_even}
.nodeset v(xdut.xwrite15.latch)={idle_odd} v(xdut.xwrite15.datab)={vdd-idle_odd}
