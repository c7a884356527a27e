ustboost WWL capacitance in the float

.include spice/boost_row.spice

.param vdd=1.2

* supply
Vdd vdd 0 {vdd}

* row floated with its header off and both bitlines of every column low
Ven en_b 0 0
Vfloat float_b 0 0
Vheader header_b 0 0
Vrwl rwl_b 0 {vdd}
Vwbl wbl 0 0
Vrbl rbl 0 {vdd}

* WWL held at VDD with a small test signal
Vwwl wwl 0 dc {vdd} ac 1

Xrow en_b float_b header_b rwl_b
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl
+ wwl rwl vvdd vdd 0 boost_row

* cells at 0x5555
.nodeset v(xrow.q0)={vdd} v(xrow.q1)=0 v(xrow.q2)={vdd} v(xrow.q3)=0
.nodeset v(xrow.q4)={vdd} v(xrow.q5)=0 v(xrow.q6)={vdd} v(xrow.q7)=0
.nodeset v(xrow.q8)={vdd} v(xrow.q9)=0 v(xrow.q10)={vdd} v(xrow.q11)=0
.nodeset v(xrow.q12)={vdd} v(xrow.q13)=0 v(xrow.q14)={vdd} v(xrow.q15)=0

.ac lin 1 1meg 1meg

.control
set num_threads=1
run
let capacitance = abs(imag(i(Vwwl))) / (2 * pi * 1e6) * 1e15
echo "wwl_capacitance_ff = $&capacitance"
.endc
.end
