* Slice at rest

* Control at rest
* The run flag is bistable while CLK is low, so it is forced. The input latches are open and only guessed.
.ic v(xdut.xslice.xcontrol.run_q)=0 v(xdut.xslice.xcontrol.run_qb)={vdd}
.nodeset v(xdut.xslice.xcontrol.clk_b)={vdd} v(xdut.xslice.xcontrol.clk_i)=0 v(xdut.xslice.hold)=0 v(xdut.xslice.xcontrol.hold_b)={vdd} v(xdut.xslice.xcontrol.hold_local)=0
.nodeset v(xdut.xslice.xcontrol.we_x)={idle_we} v(xdut.xslice.xcontrol.we_q)={idle_we} v(xdut.xslice.xcontrol.we_qb)={vdd-idle_we}
.nodeset v(xdut.xslice.xcontrol.re_x)=0 v(xdut.xslice.xcontrol.re_q)=0 v(xdut.xslice.xcontrol.re_qb)={vdd}
.nodeset v(xdut.xslice.xcontrol.boost_x)={boost_level} v(xdut.xslice.xcontrol.boost_en_q)={boost_level} v(xdut.xslice.xcontrol.boost_en_qb)={vdd-boost_level}
.nodeset v(xdut.xslice.xcontrol.sic_x)={sic_level} v(xdut.xslice.xcontrol.sic_en_q)={sic_level} v(xdut.xslice.xcontrol.sic_en_qb)={vdd-sic_level}
.nodeset v(xdut.xslice.xcontrol.boost_b)={vdd-boost_level} v(xdut.xslice.boost)={boost_level} v(xdut.xslice.sic)={sic_level}
.nodeset v(xdut.xslice.xcontrol.armed)={vdd} v(xdut.xslice.xcontrol.seen)=0 v(xdut.xslice.xcontrol.go_b)={vdd-idle_we} v(xdut.xslice.xcontrol.go)={idle_we}
.nodeset v(xdut.xslice.xcontrol.set_b)={vdd} v(xdut.xslice.xcontrol.end_b)={vdd} v(xdut.xslice.xcontrol.run_held)=0
.nodeset v(xdut.xslice.xcontrol.run_fast_b)={vdd} v(xdut.xslice.run)=0 v(xdut.xslice.xcontrol.wwl_b)={vdd} v(xdut.xslice.wwl_en)=0
.nodeset v(xdut.xslice.xcontrol.t2_done_b)={vdd} v(xdut.xslice.xcontrol.float_b)={vdd} v(xdut.xslice.float)=0 v(xdut.xslice.xcontrol.hdr_b)={vdd} v(xdut.xslice.hdr_off)=0 v(xdut.xslice.xcontrol.float_late_b)={vdd} v(xdut.xslice.xcontrol.float_late)=0
.nodeset v(xdut.xslice.xcontrol.boost_enable_b)={vdd} v(xdut.xslice.xcontrol.boost_enable)=0 v(xdut.xslice.xcontrol.boost_term_b)={vdd}
.nodeset v(xdut.xslice.xcontrol.plain_term_b)={vdd} v(xdut.xslice.bl_en)=0 v(xdut.xslice.xcontrol.bl_off)={vdd} v(xdut.xslice.xcontrol.pre_b)=0 v(xdut.xslice.pre)={vdd}
.nodeset v(xdut.xslice.xcontrol.pch_b)={vdd} v(xdut.pch_n)=0 v(xdut.xslice.xcontrol.rwl_b)={vdd} v(xdut.rwl_en)=0 v(xdut.rwl_enb)={vdd}

* Gate stacks of the control
* Without them Newton's first pass fails at ss_cold, 1.20 V, and gmin stepping takes over.
.nodeset v(xdut.xslice.xcontrol.armed_sp)={vdd} v(xdut.xslice.xcontrol.boostterm_sp)={vdd} v(xdut.xslice.xcontrol.pchn_s1)={vdd} v(xdut.xslice.xcontrol.plainterm_sp)={vdd} v(xdut.xslice.xcontrol.runx_sp)={vdd} v(xdut.xslice.xcontrol.wwlx_sp)={vdd}
.nodeset v(xdut.xslice.xcontrol.armed_sa)=0 v(xdut.xslice.xcontrol.bl_s1)=0 v(xdut.xslice.xcontrol.boostenn_s1)=0 v(xdut.xslice.xcontrol.boostenn_s2)=0 v(xdut.xslice.xcontrol.boostn_s1)=0 v(xdut.xslice.xcontrol.boostterm_sn)=0
.nodeset v(xdut.xslice.xcontrol.floatn_s1)=0 v(xdut.xslice.xcontrol.floatn_s2)=0 v(xdut.xslice.xcontrol.gon_s1)=0 v(xdut.xslice.xcontrol.hdrn_s1)=0 v(xdut.xslice.xcontrol.hdrn_s2)=0
.nodeset v(xdut.xslice.xcontrol.hdrn_s3)=0 v(xdut.xslice.xcontrol.hold_s1)=0 v(xdut.xslice.xcontrol.plainterm_s1)=0 v(xdut.xslice.xcontrol.plainterm_s2)=0 v(xdut.xslice.xcontrol.plainterm_s3)=0 v(xdut.xslice.xcontrol.pren_s1)=0
.nodeset v(xdut.xslice.xcontrol.pren_s2)=0 v(xdut.xslice.xcontrol.runq_s1)=0 v(xdut.xslice.xcontrol.runqb_s1)=0 v(xdut.xslice.xcontrol.runx_s1)=0 v(xdut.xslice.xcontrol.rwln_s1)=0 v(xdut.xslice.xcontrol.rwln_s2)=0
.nodeset v(xdut.xslice.xcontrol.set_s1)=0 v(xdut.xslice.xcontrol.wwlx_s1)=0 v(xdut.xslice.xcontrol.wwlx_sg)=0

* SEL latch, open while HOLD is low
.nodeset v(xdut.xslice.xselect.holdb)={vdd} v(xdut.xslice.xselect.selb)={vdd-idle_sel} v(xdut.xslice.xselect.sel_q)={idle_sel}

* D latches, open while HOLD is low
.nodeset v(xdut.xslice.xwrite0.latch)={idle_even} v(xdut.xslice.xwrite0.datab)={vdd-idle_even}
.nodeset v(xdut.xslice.xwrite1.latch)={idle_odd} v(xdut.xslice.xwrite1.datab)={vdd-idle_odd}
.nodeset v(xdut.xslice.xwrite2.latch)={idle_even} v(xdut.xslice.xwrite2.datab)={vdd-idle_even}
.nodeset v(xdut.xslice.xwrite3.latch)={idle_odd} v(xdut.xslice.xwrite3.datab)={vdd-idle_odd}
.nodeset v(xdut.xslice.xwrite4.latch)={idle_even} v(xdut.xslice.xwrite4.datab)={vdd-idle_even}
.nodeset v(xdut.xslice.xwrite5.latch)={idle_odd} v(xdut.xslice.xwrite5.datab)={vdd-idle_odd}
.nodeset v(xdut.xslice.xwrite6.latch)={idle_even} v(xdut.xslice.xwrite6.datab)={vdd-idle_even}
.nodeset v(xdut.xslice.xwrite7.latch)={idle_odd} v(xdut.xslice.xwrite7.datab)={vdd-idle_odd}
.nodeset v(xdut.xslice.xwrite8.latch)={idle_even} v(xdut.xslice.xwrite8.datab)={vdd-idle_even}
.nodeset v(xdut.xslice.xwrite9.latch)={idle_odd} v(xdut.xslice.xwrite9.datab)={vdd-idle_odd}
.nodeset v(xdut.xslice.xwrite10.latch)={idle_even} v(xdut.xslice.xwrite10.datab)={vdd-idle_even}
.nodeset v(xdut.xslice.xwrite11.latch)={idle_odd} v(xdut.xslice.xwrite11.datab)={vdd-idle_odd}
.nodeset v(xdut.xslice.xwrite12.latch)={idle_even} v(xdut.xslice.xwrite12.datab)={vdd-idle_even}
.nodeset v(xdut.xslice.xwrite13.latch)={idle_odd} v(xdut.xslice.xwrite13.datab)={vdd-idle_odd}
.nodeset v(xdut.xslice.xwrite14.latch)={idle_even} v(xdut.xslice.xwrite14.datab)={vdd-idle_even}
.nodeset v(xdut.xslice.xwrite15.latch)={idle_odd} v(xdut.xslice.xwrite15.datab)={vdd-idle_odd}

* Q latches, closed while RWL_EN is low
.ic v(xdut.xread0.latch)=0 v(xdut.xread0.latchb)={vdd}
.ic v(xdut.xread1.latch)=0 v(xdut.xread1.latchb)={vdd}
.ic v(xdut.xread2.latch)=0 v(xdut.xread2.latchb)={vdd}
.ic v(xdut.xread3.latch)=0 v(xdut.xread3.latchb)={vdd}
.ic v(xdut.xread4.latch)=0 v(xdut.xread4.latchb)={vdd}
.ic v(xdut.xread5.latch)=0 v(xdut.xread5.latchb)={vdd}
.ic v(xdut.xread6.latch)=0 v(xdut.xread6.latchb)={vdd}
.ic v(xdut.xread7.latch)=0 v(xdut.xread7.latchb)={vdd}
.ic v(xdut.xread8.latch)=0 v(xdut.xread8.latchb)={vdd}
.ic v(xdut.xread9.latch)=0 v(xdut.xread9.latchb)={vdd}
.ic v(xdut.xread10.latch)=0 v(xdut.xread10.latchb)={vdd}
.ic v(xdut.xread11.latch)=0 v(xdut.xread11.latchb)={vdd}
.ic v(xdut.xread12.latch)=0 v(xdut.xread12.latchb)={vdd}
.ic v(xdut.xread13.latch)=0 v(xdut.xread13.latchb)={vdd}
.ic v(xdut.xread14.latch)=0 v(xdut.xread14.latchb)={vdd}
.ic v(xdut.xread15.latch)=0 v(xdut.xread15.latchb)={vdd}
