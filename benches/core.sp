ustboost core row, one boosted write

.include spice/row_select.spice
.include spice/row_load.spice
.include spice/wbl_driver.spice
.include spice/column_load.spice

.param vdd=1.2
.param tr=100p t_wwl=2n t_float=3.5n t_bitline=4.5n t_restore=6.75n t_end=8.75n

* supplies
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* row and column controls, released together at the end of the write as T2_DONE does in the slice
Vhold hold_in 0 pwl(0 0 {t_wwl-0.5n} 0 {t_wwl-0.5n+tr} {vdd})
Vsel sel_in 0 {vdd}
Vwwlen wwl_en_in 0 pwl(0 0 {t_wwl} 0 {t_wwl+tr} {vdd} {t_restore} {vdd} {t_restore+tr} 0)
Vfloat float_in 0 pwl(0 0 {t_float} 0 {t_float+tr} {vdd} {t_restore} {vdd} {t_restore+tr} 0)
Vhdr hdr_off_in 0 pwl(0 0 {t_float} 0 {t_float+tr} {vdd} {t_restore} {vdd} {t_restore+tr} 0)
Vrwl rwl_en_in 0 0
Vblen bl_en_in 0 pwl(0 0 {t_bitline} 0 {t_bitline+tr} {vdd} {t_restore+0.5n} {vdd} {t_restore+0.5n+tr} 0)
Vpre pre_in 0 pwl(0 {vdd} {t_bitline-tr} {vdd} {t_bitline} 0 {t_restore+0.6n} 0 {t_restore+0.6n+tr} {vdd})
Vboost boost_in 0 {vdd}

* data 0xAAAA
Vdeven deven_in 0 0
Vdodd dodd_in 0 {vdd}

* bench buffers on their own supply
Xbhold hold_in 0 0 vddb vddb hold sky130_fd_sc_hd__buf_16
Xbsel sel_in 0 0 vddb vddb sel sky130_fd_sc_hd__buf_2
Xbwwlen wwl_en_in 0 0 vddb vddb wwl_en sky130_fd_sc_hd__buf_16
Xbfloat float_in 0 0 vddb vddb float sky130_fd_sc_hd__buf_16
Xbhdroff hdr_off_in 0 0 vddb vddb hdr_off sky130_fd_sc_hd__buf_16
Xbrwlen rwl_en_in 0 0 vddb vddb rwl_en sky130_fd_sc_hd__buf_16
Xbblen bl_en_in 0 0 vddb vddb bl_en sky130_fd_sc_hd__buf_16
Xbpre pre_in 0 0 vddb vddb pre sky130_fd_sc_hd__buf_16
Xbboost boost_in 0 0 vddb vddb boost sky130_fd_sc_hd__buf_16
Xbd0 deven_in 0 0 vddb vddb d0 sky130_fd_sc_hd__buf_2
Xbd1 dodd_in 0 0 vddb vddb d1 sky130_fd_sc_hd__buf_2
Xbd2 deven_in 0 0 vddb vddb d2 sky130_fd_sc_hd__buf_2
Xbd3 dodd_in 0 0 vddb vddb d3 sky130_fd_sc_hd__buf_2
Xbd4 deven_in 0 0 vddb vddb d4 sky130_fd_sc_hd__buf_2
Xbd5 dodd_in 0 0 vddb vddb d5 sky130_fd_sc_hd__buf_2
Xbd6 deven_in 0 0 vddb vddb d6 sky130_fd_sc_hd__buf_2
Xbd7 dodd_in 0 0 vddb vddb d7 sky130_fd_sc_hd__buf_2
Xbd8 deven_in 0 0 vddb vddb d8 sky130_fd_sc_hd__buf_2
Xbd9 dodd_in 0 0 vddb vddb d9 sky130_fd_sc_hd__buf_2
Xbd10 deven_in 0 0 vddb vddb d10 sky130_fd_sc_hd__buf_2
Xbd11 dodd_in 0 0 vddb vddb d11 sky130_fd_sc_hd__buf_2
Xbd12 deven_in 0 0 vddb vddb d12 sky130_fd_sc_hd__buf_2
Xbd13 dodd_in 0 0 vddb vddb d13 sky130_fd_sc_hd__buf_2
Xbd14 deven_in 0 0 vddb vddb d14 sky130_fd_sc_hd__buf_2
Xbd15 dodd_in 0 0 vddb vddb d15 sky130_fd_sc_hd__buf_2

* row under test
Xselect hold sel wwl_en float hdr_off rwl_en en_b float_b header_b rwl_b vdd 0 row_select
Xrow en_b float_b header_b rwl_b
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblx0 wblx1 wblx2 wblx3 wblx4 wblx5 wblx6 wblx7 wblx8 wblx9 wblx10 wblx11 wblx12 wblx13 wblx14 wblx15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl rwl vvdd vdd 0 boost_row
Xrowload hold wwl_en float hdr_off rwl_en vdd 0 row_load

* bitline drivers and unselected cells
Xwrite0 hold d0 bl_en pre boost wbl0 wblx0 vdd 0 wbl_driver
Xwrite1 hold d1 bl_en pre boost wbl1 wblx1 vdd 0 wbl_driver
Xwrite2 hold d2 bl_en pre boost wbl2 wblx2 vdd 0 wbl_driver
Xwrite3 hold d3 bl_en pre boost wbl3 wblx3 vdd 0 wbl_driver
Xwrite4 hold d4 bl_en pre boost wbl4 wblx4 vdd 0 wbl_driver
Xwrite5 hold d5 bl_en pre boost wbl5 wblx5 vdd 0 wbl_driver
Xwrite6 hold d6 bl_en pre boost wbl6 wblx6 vdd 0 wbl_driver
Xwrite7 hold d7 bl_en pre boost wbl7 wblx7 vdd 0 wbl_driver
Xwrite8 hold d8 bl_en pre boost wbl8 wblx8 vdd 0 wbl_driver
Xwrite9 hold d9 bl_en pre boost wbl9 wblx9 vdd 0 wbl_driver
Xwrite10 hold d10 bl_en pre boost wbl10 wblx10 vdd 0 wbl_driver
Xwrite11 hold d11 bl_en pre boost wbl11 wblx11 vdd 0 wbl_driver
Xwrite12 hold d12 bl_en pre boost wbl12 wblx12 vdd 0 wbl_driver
Xwrite13 hold d13 bl_en pre boost wbl13 wblx13 vdd 0 wbl_driver
Xwrite14 hold d14 bl_en pre boost wbl14 wblx14 vdd 0 wbl_driver
Xwrite15 hold d15 bl_en pre boost wbl15 wblx15 vdd 0 wbl_driver
Xcolumn0 wbl0 wblx0 rbl0 vdd 0 column_load
Xcolumn1 wbl1 wblx1 rbl1 vdd 0 column_load
Xcolumn2 wbl2 wblx2 rbl2 vdd 0 column_load
Xcolumn3 wbl3 wblx3 rbl3 vdd 0 column_load
Xcolumn4 wbl4 wblx4 rbl4 vdd 0 column_load
Xcolumn5 wbl5 wblx5 rbl5 vdd 0 column_load
Xcolumn6 wbl6 wblx6 rbl6 vdd 0 column_load
Xcolumn7 wbl7 wblx7 rbl7 vdd 0 column_load
Xcolumn8 wbl8 wblx8 rbl8 vdd 0 column_load
Xcolumn9 wbl9 wblx9 rbl9 vdd 0 column_load
Xcolumn10 wbl10 wblx10 rbl10 vdd 0 column_load
Xcolumn11 wbl11 wblx11 rbl11 vdd 0 column_load
Xcolumn12 wbl12 wblx12 rbl12 vdd 0 column_load
Xcolumn13 wbl13 wblx13 rbl13 vdd 0 column_load
Xcolumn14 wbl14 wblx14 rbl14 vdd 0 column_load
Xcolumn15 wbl15 wblx15 rbl15 vdd 0 column_load

* read bitlines held by their precharge devices
Xprecharge0 rbl0 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge1 rbl1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge2 rbl2 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge3 rbl3 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge4 rbl4 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge5 rbl5 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge6 rbl6 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge7 rbl7 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge8 rbl8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge9 rbl9 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge10 rbl10 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge11 rbl11 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge12 rbl12 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge13 rbl13 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge14 rbl14 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprecharge15 rbl15 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bitline wire of the column's other rows, as in the slice (15 rows of the extracted rf_array)
Cwbl0 wbl0 0 10.7f
Cwblx0 wblx0 0 11.1f
Cwbl1 wbl1 0 10.7f
Cwblx1 wblx1 0 11.1f
Cwbl2 wbl2 0 10.7f
Cwblx2 wblx2 0 11.1f
Cwbl3 wbl3 0 10.7f
Cwblx3 wblx3 0 11.1f
Cwbl4 wbl4 0 10.7f
Cwblx4 wblx4 0 11.1f
Cwbl5 wbl5 0 10.7f
Cwblx5 wblx5 0 11.1f
Cwbl6 wbl6 0 10.7f
Cwblx6 wblx6 0 11.1f
Cwbl7 wbl7 0 10.7f
Cwblx7 wblx7 0 11.1f
Cwbl8 wbl8 0 10.7f
Cwblx8 wblx8 0 11.1f
Cwbl9 wbl9 0 10.7f
Cwblx9 wblx9 0 11.1f
Cwbl10 wbl10 0 10.7f
Cwblx10 wblx10 0 11.1f
Cwbl11 wbl11 0 10.7f
Cwblx11 wblx11 0 11.1f
Cwbl12 wbl12 0 10.7f
Cwblx12 wblx12 0 11.1f
Cwbl13 wbl13 0 10.7f
Cwblx13 wblx13 0 11.1f
Cwbl14 wbl14 0 10.7f
Cwblx14 wblx14 0 11.1f
Cwbl15 wbl15 0 10.7f
Cwblx15 wblx15 0 11.1f

* start at 0x5555
.ic v(xrow.q0)={vdd} v(xrow.qb0)={0}
.ic v(xrow.q1)={0} v(xrow.qb1)={vdd}
.ic v(xrow.q2)={vdd} v(xrow.qb2)={0}
.ic v(xrow.q3)={0} v(xrow.qb3)={vdd}
.ic v(xrow.q4)={vdd} v(xrow.qb4)={0}
.ic v(xrow.q5)={0} v(xrow.qb5)={vdd}
.ic v(xrow.q6)={vdd} v(xrow.qb6)={0}
.ic v(xrow.q7)={0} v(xrow.qb7)={vdd}
.ic v(xrow.q8)={vdd} v(xrow.qb8)={0}
.ic v(xrow.q9)={0} v(xrow.qb9)={vdd}
.ic v(xrow.q10)={vdd} v(xrow.qb10)={0}
.ic v(xrow.q11)={0} v(xrow.qb11)={vdd}
.ic v(xrow.q12)={vdd} v(xrow.qb12)={0}
.ic v(xrow.q13)={0} v(xrow.qb13)={vdd}
.ic v(xrow.q14)={vdd} v(xrow.qb14)={0}
.ic v(xrow.q15)={0} v(xrow.qb15)={vdd}

* idle state, with the input levels at the start
.param idle_sel={vdd} idle_even=0 idle_odd={vdd}
.include benches/idle_row.inc

.save v(vdd) v(wwl) v(float) v(wblx0)
.option trtol=1
.tran 20p {t_end}

.control
set num_threads=1
run
rusage all
let wbl_data = v(wblx0)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vdd wwl float wbl_data
.endc
.end
