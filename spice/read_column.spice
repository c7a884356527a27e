* Read bitline sense

.subckt read_column RBL PCH_N Q VDD VSS

* RBL precharge
XPPRECHARGE RBL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Keeper
XPKEEPER RBL Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long so a cold read stack still wins

* Sense inverter
XPSENSE Q RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide to lift the trip point
XNSENSE Q RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends read_column
