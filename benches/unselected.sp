ustboost write on the columns of an unselected row

.include spice/boost_row.spice
.include spice/ustboost.spice

.param vdd=1.5
.param period=10n t0=2n tr=100p th=1n
.param boost_level={vdd <= 1.5 ? vdd : 0}
.param t1_code0=1 t1_code1=0 t2_code0=1 t2_code1=1 t2_code2=0

* supplies
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* one write with the row left unselected
Vclk clk_in 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {4*period})
Vwe we_in 0 {vdd}
Vre re_in 0 0
Vsel sel_in 0 0

* data 0xAAAA on the columns, opposite to the row's 0x5555
Vdeven deven_in 0 0
Vdodd dodd_in 0 {vdd}

.include benches/inputs.inc
.include benches/write_path.inc

* idle state, with the input levels at the start
.param idle_we={vdd} idle_sel=0 idle_even=0 idle_odd={vdd}
.include benches/idle_write_path.inc

.include benches/one_write.inc

.end
