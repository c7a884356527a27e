* Slice inputs through bench buffers

* mode pins
* A deck can change the mode once, at mode_change, by setting these after its include.
.param sic_level={vdd} mode_change=1 boost_after={boost_level} sic_after={sic_level}
Vboost boost_in 0 pwl(0 {boost_level} {mode_change} {boost_level} {mode_change+tr} {boost_after})
Vsic sic_in 0 pwl(0 {sic_level} {mode_change} {sic_level} {mode_change+tr} {sic_after})

* code pins
Vt10 t10_in 0 {t1_code0*vdd}
Vt11 t11_in 0 {t1_code1*vdd}
Vt20 t20_in 0 {t2_code0*vdd}
Vt21 t21_in 0 {t2_code1*vdd}
Vt22 t22_in 0 {t2_code2*vdd}

* input buffers on the bench supply
Xbclk clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
Xbwe we_in 0 0 vddb vddb we sky130_fd_sc_hd__buf_2
Xbre re_in 0 0 vddb vddb re sky130_fd_sc_hd__buf_2
Xbsel sel_in 0 0 vddb vddb sel sky130_fd_sc_hd__buf_2
Xbboost boost_in 0 0 vddb vddb boost_en sky130_fd_sc_hd__buf_2
Xbsic sic_in 0 0 vddb vddb sic_en sky130_fd_sc_hd__buf_2
Xbt10 t10_in 0 0 vddb vddb t1_0 sky130_fd_sc_hd__buf_2
Xbt11 t11_in 0 0 vddb vddb t1_1 sky130_fd_sc_hd__buf_2
Xbt20 t20_in 0 0 vddb vddb t2_0 sky130_fd_sc_hd__buf_2
Xbt21 t21_in 0 0 vddb vddb t2_1 sky130_fd_sc_hd__buf_2
Xbt22 t22_in 0 0 vddb vddb t2_2 sky130_fd_sc_hd__buf_2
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
