* 8T bitcell
.subckt bitcell WWL WBL WBLX RWL RBL Q QB VVDD VDD VSS

* storage inverters
XPQ Q QB VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88
XNQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88
XPQB QB Q VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88
XNQB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88

* write pass devices
XAQ WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88 $ minimum pass device, the coupling is already ample
XAQB WBLX WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88

* read stack
XRW RBL RWL STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.1155 pd=1.88 ps=0.97
XRD STACK Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1155 as=0.2184 pd=0.97 ps=1.88
.ends bitcell
