* Write path of the slice with the read bitline precharge devices

* write path of the slice
Xdut clk we re sel boost_en sic_en t1_0 t1_1 t2_0 t2_1 t2_2
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pch_n rwl_en rwl_enb rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd 0 ustboost_write

* read bitlines held by their precharge devices, as in read_column
XPRECHARGE0 rbl0 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE1 rbl1 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE2 rbl2 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE3 rbl3 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE4 rbl4 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE5 rbl5 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE6 rbl6 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE7 rbl7 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE8 rbl8 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE9 rbl9 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE10 rbl10 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE11 rbl11 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE12 rbl12 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE13 rbl13 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE14 rbl14 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRECHARGE15 rbl15 pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* start at 0x5555
.ic v(xdut.xrow.q0)={vdd} v(xdut.xrow.qb0)={0}
.ic v(xdut.xrow.q1)={0} v(xdut.xrow.qb1)={vdd}
.ic v(xdut.xrow.q2)={vdd} v(xdut.xrow.qb2)={0}
.ic v(xdut.xrow.q3)={0} v(xdut.xrow.qb3)={vdd}
.ic v(xdut.xrow.q4)={vdd} v(xdut.xrow.qb4)={0}
.ic v(xdut.xrow.q5)={0} v(xdut.xrow.qb5)={vdd}
.ic v(xdut.xrow.q6)={vdd} v(xdut.xrow.qb6)={0}
.ic v(xdut.xrow.q7)={0} v(xdut.xrow.qb7)={vdd}
.ic v(xdut.xrow.q8)={vdd} v(xdut.xrow.qb8)={0}
.ic v(xdut.xrow.q9)={0} v(xdut.xrow.qb9)={vdd}
.ic v(xdut.xrow.q10)={vdd} v(xdut.xrow.qb10)={0}
.ic v(xdut.xrow.q11)={0} v(xdut.xrow.qb11)={vdd}
.ic v(xdut.xrow.q12)={vdd} v(xdut.xrow.qb12)={0}
.ic v(xdut.xrow.q13)={0} v(xdut.xrow.qb13)={vdd}
.ic v(xdut.xrow.q14)={vdd} v(xdut.xrow.qb14)={0}
.ic v(xdut.xrow.q15)={0} v(xdut.xrow.qb15)={vdd}
