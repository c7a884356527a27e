* Write path of the slice with the read bitlines at their precharged level

* write path of the slice
Xdut clk we re sel boost_en sic_en t1_0 t1_1 t2_0 t2_1 t2_2
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pch_n rwl_en rwl_enb rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd 0 ustboost_write
Vrbl0 rbl0 0 {vdd}
Vrbl1 rbl1 0 {vdd}
Vrbl2 rbl2 0 {vdd}
Vrbl3 rbl3 0 {vdd}
Vrbl4 rbl4 0 {vdd}
Vrbl5 rbl5 0 {vdd}
Vrbl6 rbl6 0 {vdd}
Vrbl7 rbl7 0 {vdd}
Vrbl8 rbl8 0 {vdd}
Vrbl9 rbl9 0 {vdd}
Vrbl10 rbl10 0 {vdd}
Vrbl11 rbl11 0 {vdd}
Vrbl12 rbl12 0 {vdd}
Vrbl13 rbl13 0 {vdd}
Vrbl14 rbl14 0 {vdd}
Vrbl15 rbl15 0 {vdd}

* gates of the 16 RBL precharge devices on PCH_N, which switches in every cycle
XPCHLOAD vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16

* start at 0x5555
.ic v(xdut.xrow.x0.q)={vdd} v(xdut.xrow.x0.qb)={0}
.ic v(xdut.xrow.x1.q)={0} v(xdut.xrow.x1.qb)={vdd}
.ic v(xdut.xrow.x2.q)={vdd} v(xdut.xrow.x2.qb)={0}
.ic v(xdut.xrow.x3.q)={0} v(xdut.xrow.x3.qb)={vdd}
.ic v(xdut.xrow.x4.q)={vdd} v(xdut.xrow.x4.qb)={0}
.ic v(xdut.xrow.x5.q)={0} v(xdut.xrow.x5.qb)={vdd}
.ic v(xdut.xrow.x6.q)={vdd} v(xdut.xrow.x6.qb)={0}
.ic v(xdut.xrow.x7.q)={0} v(xdut.xrow.x7.qb)={vdd}
.ic v(xdut.xrow.x8.q)={vdd} v(xdut.xrow.x8.qb)={0}
.ic v(xdut.xrow.x9.q)={0} v(xdut.xrow.x9.qb)={vdd}
.ic v(xdut.xrow.x10.q)={vdd} v(xdut.xrow.x10.qb)={0}
.ic v(xdut.xrow.x11.q)={0} v(xdut.xrow.x11.qb)={vdd}
.ic v(xdut.xrow.x12.q)={vdd} v(xdut.xrow.x12.qb)={0}
.ic v(xdut.xrow.x13.q)={0} v(xdut.xrow.x13.qb)={vdd}
.ic v(xdut.xrow.x14.q)={vdd} v(xdut.xrow.x14.qb)={0}
.ic v(xdut.xrow.x15.q)={0} v(xdut.xrow.x15.qb)={vdd}
