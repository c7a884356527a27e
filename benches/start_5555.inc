* Cells at 0x5555 (even bits store 1)

.ic v(xdut.xslice.xrow.x0.q)={vdd} v(xdut.xslice.xrow.x0.qb)={0}
.ic v(xdut.xslice.xrow.x1.q)={0} v(xdut.xslice.xrow.x1.qb)={vdd}
.ic v(xdut.xslice.xrow.x2.q)={vdd} v(xdut.xslice.xrow.x2.qb)={0}
.ic v(xdut.xslice.xrow.x3.q)={0} v(xdut.xslice.xrow.x3.qb)={vdd}
.ic v(xdut.xslice.xrow.x4.q)={vdd} v(xdut.xslice.xrow.x4.qb)={0}
.ic v(xdut.xslice.xrow.x5.q)={0} v(xdut.xslice.xrow.x5.qb)={vdd}
.ic v(xdut.xslice.xrow.x6.q)={vdd} v(xdut.xslice.xrow.x6.qb)={0}
.ic v(xdut.xslice.xrow.x7.q)={0} v(xdut.xslice.xrow.x7.qb)={vdd}
.ic v(xdut.xslice.xrow.x8.q)={vdd} v(xdut.xslice.xrow.x8.qb)={0}
.ic v(xdut.xslice.xrow.x9.q)={0} v(xdut.xslice.xrow.x9.qb)={vdd}
.ic v(xdut.xslice.xrow.x10.q)={vdd} v(xdut.xslice.xrow.x10.qb)={0}
.ic v(xdut.xslice.xrow.x11.q)={0} v(xdut.xslice.xrow.x11.qb)={vdd}
.ic v(xdut.xslice.xrow.x12.q)={vdd} v(xdut.xslice.xrow.x12.qb)={0}
.ic v(xdut.xslice.xrow.x13.q)={0} v(xdut.xslice.xrow.x13.qb)={vdd}
.ic v(xdut.xslice.xrow.x14.q)={vdd} v(xdut.xslice.xrow.x14.qb)={0}
.ic v(xdut.xslice.xrow.x15.q)={0} v(xdut.xslice.xrow.x15.qb)={vdd}
