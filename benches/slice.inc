* Slice with its output loads

* slice
Xdut clk we re sel boost_en sic_en t1_0 t1_1 t2_0 t2_1 t2_2
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 ustboost

* output loads
Xq0 q0 0 0 vddb vddb qo0 sky130_fd_sc_hd__buf_2
Xq1 q1 0 0 vddb vddb qo1 sky130_fd_sc_hd__buf_2
Xq2 q2 0 0 vddb vddb qo2 sky130_fd_sc_hd__buf_2
Xq3 q3 0 0 vddb vddb qo3 sky130_fd_sc_hd__buf_2
Xq4 q4 0 0 vddb vddb qo4 sky130_fd_sc_hd__buf_2
Xq5 q5 0 0 vddb vddb qo5 sky130_fd_sc_hd__buf_2
Xq6 q6 0 0 vddb vddb qo6 sky130_fd_sc_hd__buf_2
Xq7 q7 0 0 vddb vddb qo7 sky130_fd_sc_hd__buf_2
Xq8 q8 0 0 vddb vddb qo8 sky130_fd_sc_hd__buf_2
Xq9 q9 0 0 vddb vddb qo9 sky130_fd_sc_hd__buf_2
Xq10 q10 0 0 vddb vddb qo10 sky130_fd_sc_hd__buf_2
Xq11 q11 0 0 vddb vddb qo11 sky130_fd_sc_hd__buf_2
Xq12 q12 0 0 vddb vddb qo12 sky130_fd_sc_hd__buf_2
Xq13 q13 0 0 vddb vddb qo13 sky130_fd_sc_hd__buf_2
Xq14 q14 0 0 vddb vddb qo14 sky130_fd_sc_hd__buf_2
Xq15 q15 0 0 vddb vddb qo15 sky130_fd_sc_hd__buf_2
