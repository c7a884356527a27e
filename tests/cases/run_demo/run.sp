demo
.include cells.spice
Xdut a y vdd 0 pair
Xextra a
+ z vdd 0 inverter
.end
