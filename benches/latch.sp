ustboost input setup and hold

.include spice/boost_row.spice
.include spice/ustboost.spice

.param vdd=1.5
.param period=10n t0=2n tr=100p th=1n
.param boost_level={vdd <= 1.5 ? vdd : 0}
.param t1_code0=1 t1_code1=0 t2_code0=1 t2_code1=1 t2_code2=0

* input change relative to the clock edge at the sources
* A positive skew is a hold test: WE, SEL and 0xAAAA are set up early and turn over skew after the
* edge. A negative skew is a setup test: they arrive skew before the edge from their opposite levels.
.param skew=0.3n
.param early={skew > 0 ? vdd : 0}
.param late={vdd - early}
.param tc={t0 + skew}

* supplies
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* one clock pulse
Vclk clk_in 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {4*period})
Vre re_in 0 0

* inputs that turn over once
Vwe we_in 0 pwl(0 {early} {tc} {early} {tc+tr} {late})
Vsel sel_in 0 pwl(0 {early} {tc} {early} {tc+tr} {late})
Vdeven deven_in 0 pwl(0 {late} {tc} {late} {tc+tr} {early})
Vdodd dodd_in 0 pwl(0 {early} {tc} {early} {tc+tr} {late})

.include benches/inputs.inc
.include benches/write_path.inc

* idle state, with the input levels at the start
.param idle_we={early} idle_sel={early} idle_even={late} idle_odd={early}
.include benches/idle_write_path.inc

.include benches/one_write.inc

.end
