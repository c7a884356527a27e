* Cells at 0x5555 (even bits store 1)

.ic v(xdut.xslice.xrow.q0)={vdd} v(xdut.xslice.xrow.qb0)={0}
.ic v(xdut.xslice.xrow.q1)={0} v(xdut.xslice.xrow.qb1)={vdd}
.ic v(xdut.xslice.xrow.q2)={vdd} v(xdut.xslice.xrow.qb2)={0}
.ic v(xdut.xslice.xrow.q3)={0} v(xdut.xslice.xrow.qb3)={vdd}
.ic v(xdut.xslice.xrow.q4)={vdd} v(xdut.xslice.xrow.qb4)={0}
.ic v(xdut.xslice.xrow.q5)={0} v(xdut.xslice.xrow.qb5)={vdd}
.ic v(xdut.xslice.xrow.q6)={vdd} v(xdut.xslice.xrow.qb6)={0}
.ic v(xdut.xslice.xrow.q7)={0} v(xdut.xslice.xrow.qb7)={vdd}
.ic v(xdut.xslice.xrow.q8)={vdd} v(xdut.xslice.xrow.qb8)={0}
.ic v(xdut.xslice.xrow.q9)={0} v(xdut.xslice.xrow.qb9)={vdd}
.ic v(xdut.xslice.xrow.q10)={vdd} v(xdut.xslice.xrow.qb10)={0}
.ic v(xdut.xslice.xrow.q11)={0} v(xdut.xslice.xrow.qb11)={vdd}
.ic v(xdut.xslice.xrow.q12)={vdd} v(xdut.xslice.xrow.qb12)={0}
.ic v(xdut.xslice.xrow.q13)={0} v(xdut.xslice.xrow.qb13)={vdd}
.ic v(xdut.xslice.xrow.q14)={vdd} v(xdut.xslice.xrow.qb14)={0}
.ic v(xdut.xslice.xrow.q15)={0} v(xdut.xslice.xrow.qb15)={vdd}
