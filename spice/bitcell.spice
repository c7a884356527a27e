* 8T bitcell
.subckt bitcell WWL WBL WBLX RWL RBL Q QB VVDD VDD VSS

* storage inverters
XPQ Q QB VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XNQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XPQB QB Q VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XNQB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1302 pd=0.7 ps=1.46 $ the VSS contact at the cell edge

* write pass devices
XAQ WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7 $ minimum pass device, the coupling is already ample
XAQB WBLX WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7

* read stack
XRW RBL RWL STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0441 pd=1.37 ps=0.63
XRD STACK Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0588 pd=0.63 ps=0.7
.ends bitcell
