* Unselected cells of one column

.subckt column_load WBL WBLX RBL VDD VSS

* Write pass devices
* Each bitline takes its own worst stored level rather than one consistent pattern.
* WBL sees grounded cell nodes that drain its rising edge, and WBLX sees nodes at VDD
* that leak into it while it is held low.
XWBL WBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
XWBLX WBLX VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15

* Read stacks
* Hold the read gate at VDD because a stored 1 leaks the most into RBL.
XREADWL RBL VSS STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
XREADQ STACK VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15

.ends column_load
