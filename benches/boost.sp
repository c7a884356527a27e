ustboost boosted writes

.include spice/boost_row.spice
.include spice/ustboost.spice

.param vdd=1.5
.param period=10n t0=2n tr=100p th=1n
.param boost_level={vdd <= 1.5 ? vdd : 0}
.param t1_code0=1 t1_code1=0 t2_code0=1 t2_code1=1 t2_code2=0

* supplies
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* clock, writes only
Vclk clk_in 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {period} 4)
Vwe we_in 0 {vdd}
Vre re_in 0 0
Vsel sel_in 0 {vdd}

* data by write, even bits 0 1 0 0, odd bits 1 1 0 0
Vdeven deven_in 0 pwl(0 0 {t0+th} 0 {t0+th+tr} {vdd} {t0+period+th} {vdd} {t0+period+th+tr} 0)
Vdodd dodd_in 0 pwl(0 {vdd} {t0+period+th} {vdd} {t0+period+th+tr} 0)

.include benches/inputs.inc
.include benches/write_path.inc

* idle state, with the input levels at the start
.param idle_we={vdd} idle_sel={vdd} idle_even=0 idle_odd={vdd}
.include benches/idle_write_path.inc

.save v(vdd) i(Vdd) v(clk) v(we) v(re) v(boost_en) v(sic_en)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(xdut.wwl) v(xdut.float) v(xdut.t2_done) v(xdut.vvdd)
+ v(xdut.xrow.p1_gate) v(xdut.xrow.n1_gate) v(xdut.xrow.kick_b) v(xdut.xrow.tie_b) v(xdut.xrow.predrive) v(xdut.xrow.header_off)
+ v(xdut.xrow.q0) v(xdut.xrow.qb0) v(xdut.xrow.q1) v(xdut.xrow.qb1) v(xdut.xrow.q2) v(xdut.xrow.qb2) v(xdut.xrow.q3) v(xdut.xrow.qb3) v(xdut.xrow.q4) v(xdut.xrow.qb4) v(xdut.xrow.q5) v(xdut.xrow.qb5) v(xdut.xrow.q6) v(xdut.xrow.qb6) v(xdut.xrow.q7) v(xdut.xrow.qb7) v(xdut.xrow.q8) v(xdut.xrow.qb8) v(xdut.xrow.q9) v(xdut.xrow.qb9) v(xdut.xrow.q10) v(xdut.xrow.qb10) v(xdut.xrow.q11) v(xdut.xrow.qb11) v(xdut.xrow.q12) v(xdut.xrow.qb12) v(xdut.xrow.q13) v(xdut.xrow.qb13) v(xdut.xrow.q14) v(xdut.xrow.qb14) v(xdut.xrow.q15) v(xdut.xrow.qb15)
+ v(xdut.wbl0) v(xdut.wblx0) v(xdut.wbl1) v(xdut.wblx1) v(xdut.wbl2) v(xdut.wblx2) v(xdut.wbl3) v(xdut.wblx3) v(xdut.wbl4) v(xdut.wblx4) v(xdut.wbl5) v(xdut.wblx5) v(xdut.wbl6) v(xdut.wblx6) v(xdut.wbl7) v(xdut.wblx7) v(xdut.wbl8) v(xdut.wblx8) v(xdut.wbl9) v(xdut.wblx9) v(xdut.wbl10) v(xdut.wblx10) v(xdut.wbl11) v(xdut.wblx11) v(xdut.wbl12) v(xdut.wblx12) v(xdut.wbl13) v(xdut.wblx13) v(xdut.wbl14) v(xdut.wblx14) v(xdut.wbl15) v(xdut.wblx15)
* 20 ps steps with a tight truncation limit, the coarsest that keeps the write time within 5 ps
* and the WWL peak and plateau within 0.1% of VDD of a 10 ps run
.option trtol=1
.tran 20p {t0+4*period+1.2n}

.control
set num_threads=1
run
rusage all
let idd = -i(Vdd)
let wwl = v(xdut.wwl)
let float = v(xdut.float)
let t2_done = v(xdut.t2_done)
let vvdd = v(xdut.vvdd)
let pg = v(xdut.xrow.p1_gate)
let ng = v(xdut.xrow.n1_gate)
let kick = v(xdut.xrow.kick_b)
let tie = v(xdut.xrow.tie_b)
let pre = v(xdut.xrow.predrive)
let hdr = v(xdut.xrow.header_off)
let c0 = v(xdut.xrow.q0)
let cb0 = v(xdut.xrow.qb0)
let wbl0 = v(xdut.wbl0)
let wblx0 = v(xdut.wblx0)
let c1 = v(xdut.xrow.q1)
let cb1 = v(xdut.xrow.qb1)
let wbl1 = v(xdut.wbl1)
let wblx1 = v(xdut.wblx1)
let c2 = v(xdut.xrow.q2)
let cb2 = v(xdut.xrow.qb2)
let wbl2 = v(xdut.wbl2)
let wblx2 = v(xdut.wblx2)
let c3 = v(xdut.xrow.q3)
let cb3 = v(xdut.xrow.qb3)
let wbl3 = v(xdut.wbl3)
let wblx3 = v(xdut.wblx3)
let c4 = v(xdut.xrow.q4)
let cb4 = v(xdut.xrow.qb4)
let wbl4 = v(xdut.wbl4)
let wblx4 = v(xdut.wblx4)
let c5 = v(xdut.xrow.q5)
let cb5 = v(xdut.xrow.qb5)
let wbl5 = v(xdut.wbl5)
let wblx5 = v(xdut.wblx5)
let c6 = v(xdut.xrow.q6)
let cb6 = v(xdut.xrow.qb6)
let wbl6 = v(xdut.wbl6)
let wblx6 = v(xdut.wblx6)
let c7 = v(xdut.xrow.q7)
let cb7 = v(xdut.xrow.qb7)
let wbl7 = v(xdut.wbl7)
let wblx7 = v(xdut.wblx7)
let c8 = v(xdut.xrow.q8)
let cb8 = v(xdut.xrow.qb8)
let wbl8 = v(xdut.wbl8)
let wblx8 = v(xdut.wblx8)
let c9 = v(xdut.xrow.q9)
let cb9 = v(xdut.xrow.qb9)
let wbl9 = v(xdut.wbl9)
let wblx9 = v(xdut.wblx9)
let c10 = v(xdut.xrow.q10)
let cb10 = v(xdut.xrow.qb10)
let wbl10 = v(xdut.wbl10)
let wblx10 = v(xdut.wblx10)
let c11 = v(xdut.xrow.q11)
let cb11 = v(xdut.xrow.qb11)
let wbl11 = v(xdut.wbl11)
let wblx11 = v(xdut.wblx11)
let c12 = v(xdut.xrow.q12)
let cb12 = v(xdut.xrow.qb12)
let wbl12 = v(xdut.wbl12)
let wblx12 = v(xdut.wblx12)
let c13 = v(xdut.xrow.q13)
let cb13 = v(xdut.xrow.qb13)
let wbl13 = v(xdut.wbl13)
let wblx13 = v(xdut.wblx13)
let c14 = v(xdut.xrow.q14)
let cb14 = v(xdut.xrow.qb14)
let wbl14 = v(xdut.wbl14)
let wblx14 = v(xdut.wblx14)
let c15 = v(xdut.xrow.q15)
let cb15 = v(xdut.xrow.qb15)
let wbl15 = v(xdut.wbl15)
let wblx15 = v(xdut.wblx15)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vdd idd clk we re boost_en sic_en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 wwl float t2_done vvdd pg ng kick tie pre hdr c0 cb0 c1 cb1 c2 cb2 c3 cb3 c4 cb4 c5 cb5 c6 cb6 c7 cb7 c8 cb8 c9 cb9 c10 cb10 c11 cb11 c12 cb12 c13 cb13 c14 cb14 c15 cb15 wbl0 wblx0 wbl1 wblx1 wbl2 wblx2 wbl3 wblx3 wbl4 wblx4 wbl5 wblx5 wbl6 wblx6 wbl7 wblx7 wbl8 wblx8 wbl9 wblx9 wbl10 wblx10 wbl11 wblx11 wbl12 wblx12 wbl13 wblx13 wbl14 wblx14 wbl15 wblx15
.endc
.end
