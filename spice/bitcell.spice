* 8T bitcell
.subckt bitcell WWL WBL WBLX RWL RBL Q QB VVDD VDD VSS

* storage inverters
XPQ Q QB VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0735 pd=1.42 ps=0.77
XNQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0735 pd=0.71 ps=0.77
XPQB QB Q VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0735 pd=1.42 ps=0.77
XNQB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0735 pd=0.71 ps=0.77

* write pass devices
XAQ WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum pass device, the coupling is already ample
XAQB WBLX WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* read stack
XRW RBL RWL STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XRD STACK Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
.ends bitcell
