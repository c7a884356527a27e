* One write with its cell nodes

.save v(vdd) i(Vdd) v(clk) v(we) v(re) v(sel) v(boost_en) v(sic_en)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(xdut.wwl) v(xdut.float) 
+ v(xdut.xrow.x0.q) v(xdut.xrow.x0.qb) v(xdut.xrow.x1.q) v(xdut.xrow.x1.qb) v(xdut.xrow.x2.q) v(xdut.xrow.x2.qb) v(xdut.xrow.x3.q) v(xdut.xrow.x3.qb) v(xdut.xrow.x4.q) v(xdut.xrow.x4.qb) v(xdut.xrow.x5.q) v(xdut.xrow.x5.qb) v(xdut.xrow.x6.q) v(xdut.xrow.x6.qb) v(xdut.xrow.x7.q) v(xdut.xrow.x7.qb) v(xdut.xrow.x8.q) v(xdut.xrow.x8.qb) v(xdut.xrow.x9.q) v(xdut.xrow.x9.qb) v(xdut.xrow.x10.q) v(xdut.xrow.x10.qb) v(xdut.xrow.x11.q) v(xdut.xrow.x11.qb) v(xdut.xrow.x12.q) v(xdut.xrow.x12.qb) v(xdut.xrow.x13.q) v(xdut.xrow.x13.qb) v(xdut.xrow.x14.q) v(xdut.xrow.x14.qb) v(xdut.xrow.x15.q) v(xdut.xrow.x15.qb)
* 50 ps steps with a tight truncation limit, because the setup already costs more than the run
.option trtol=1
.tran 50p {t0+period+1.2n}

.control
set num_threads=1
run
rusage all
let idd = -i(Vdd)
let wwl = v(xdut.wwl)
let float = v(xdut.float)
let c0 = v(xdut.xrow.x0.q)
let cb0 = v(xdut.xrow.x0.qb)
let c1 = v(xdut.xrow.x1.q)
let cb1 = v(xdut.xrow.x1.qb)
let c2 = v(xdut.xrow.x2.q)
let cb2 = v(xdut.xrow.x2.qb)
let c3 = v(xdut.xrow.x3.q)
let cb3 = v(xdut.xrow.x3.qb)
let c4 = v(xdut.xrow.x4.q)
let cb4 = v(xdut.xrow.x4.qb)
let c5 = v(xdut.xrow.x5.q)
let cb5 = v(xdut.xrow.x5.qb)
let c6 = v(xdut.xrow.x6.q)
let cb6 = v(xdut.xrow.x6.qb)
let c7 = v(xdut.xrow.x7.q)
let cb7 = v(xdut.xrow.x7.qb)
let c8 = v(xdut.xrow.x8.q)
let cb8 = v(xdut.xrow.x8.qb)
let c9 = v(xdut.xrow.x9.q)
let cb9 = v(xdut.xrow.x9.qb)
let c10 = v(xdut.xrow.x10.q)
let cb10 = v(xdut.xrow.x10.qb)
let c11 = v(xdut.xrow.x11.q)
let cb11 = v(xdut.xrow.x11.qb)
let c12 = v(xdut.xrow.x12.q)
let cb12 = v(xdut.xrow.x12.qb)
let c13 = v(xdut.xrow.x13.q)
let cb13 = v(xdut.xrow.x13.qb)
let c14 = v(xdut.xrow.x14.q)
let cb14 = v(xdut.xrow.x14.qb)
let c15 = v(xdut.xrow.x15.q)
let cb15 = v(xdut.xrow.x15.qb)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vdd idd clk we re sel boost_en sic_en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 wwl float c0 cb0 c1 cb1 c2 cb2 c3 cb3 c4 cb4 c5 cb5 c6 cb6 c7 cb7 c8 cb8 c9 cb9 c10 cb10 c11 cb11 c12 cb12 c13 cb13 c14 cb14 c15 cb15
.endc
