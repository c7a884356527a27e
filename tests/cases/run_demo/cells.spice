* two-level netlist with a multiplier
.subckt inverter A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends inverter
.subckt pair A Y VDD VSS
X1 A mid VDD VSS inverter
X2 mid Y VDD VSS inverter
XLOAD Y VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=3
.ends pair
