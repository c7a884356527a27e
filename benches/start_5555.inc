* Cells at 0x5555 (even bits store 1)

.ic v(xdut.xslice.xrow.xbit0.q)={vdd} v(xdut.xslice.xrow.xbit0.qb)={0}
.ic v(xdut.xslice.xrow.xbit1.q)={0} v(xdut.xslice.xrow.xbit1.qb)={vdd}
.ic v(xdut.xslice.xrow.xbit2.q)={vdd} v(xdut.xslice.xrow.xbit2.qb)={0}
.ic v(xdut.xslice.xrow.xbit3.q)={0} v(xdut.xslice.xrow.xbit3.qb)={vdd}
.ic v(xdut.xslice.xrow.xbit4.q)={vdd} v(xdut.xslice.xrow.xbit4.qb)={0}
.ic v(xdut.xslice.xrow.xbit5.q)={0} v(xdut.xslice.xrow.xbit5.qb)={vdd}
.ic v(xdut.xslice.xrow.xbit6.q)={vdd} v(xdut.xslice.xrow.xbit6.qb)={0}
.ic v(xdut.xslice.xrow.xbit7.q)={0} v(xdut.xslice.xrow.xbit7.qb)={vdd}
.ic v(xdut.xslice.xrow.xbit8.q)={vdd} v(xdut.xslice.xrow.xbit8.qb)={0}
.ic v(xdut.xslice.xrow.xbit9.q)={0} v(xdut.xslice.xrow.xbit9.qb)={vdd}
.ic v(xdut.xslice.xrow.xbit10.q)={vdd} v(xdut.xslice.xrow.xbit10.qb)={0}
.ic v(xdut.xslice.xrow.xbit11.q)={0} v(xdut.xslice.xrow.xbit11.qb)={vdd}
.ic v(xdut.xslice.xrow.xbit12.q)={vdd} v(xdut.xslice.xrow.xbit12.qb)={0}
.ic v(xdut.xslice.xrow.xbit13.q)={0} v(xdut.xslice.xrow.xbit13.qb)={vdd}
.ic v(xdut.xslice.xrow.xbit14.q)={vdd} v(xdut.xslice.xrow.xbit14.qb)={0}
.ic v(xdut.xslice.xrow.xbit15.q)={0} v(xdut.xslice.xrow.xbit15.qb)={vdd}
