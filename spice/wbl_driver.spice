* WBL driver and D latch

.subckt wbl_driver HOLD D BL_EN PRE BOOST WBL WBLX VDD VSS

* D latch
XPHOLDINV HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHOLDINV HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPPASS D HOLD LATCH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNPASS D HOLDB LATCH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLATCH DATAB LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNLATCH DATAB LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Feedback while HOLD is high
XPKEEP1 KEEPP DATAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKEEP2 LATCH HOLDB KEEPP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKEEP2 LATCH HOLD KEEPN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKEEP1 KEEPN DATAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRE and BOOST inverters
XPPRE PREB PRE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ LVT so PREB rises early in the PRE edge
XNPRE PREB PRE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBOOST BOOSTB BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNBOOST BOOSTB BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBL enable gate
* BL_EN is next to the output and PRE falls ahead of it, so the stack below is already low at the edge.
XNHNT HOLDNT BL_EN SELGNDT VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ also discharges the strong gate, so the boosted edge keeps its timing
XNSGT1 SELGNDT PREB SGNT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSGT2 SGNT LATCH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPHNT1 HOLDNT BL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ also turns the strong pull-up off at the end of the write
XPHNT2 HOLDNT LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHNT3 HOLDNT PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBL strong gate, passed from the enable gate in boost mode
XNSNT HOLDNT BOOST STRONGNT VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSNT HOLDNT BOOSTB STRONGNT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOFFT STRONGNT BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBL output stage
XPSTRONGT WBL STRONGNT VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XPWEAKT WBL HOLDNT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT keeps the slow edge flatter across corners
XNHOLDT WBL HOLDNT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=2 ad=0.203 as=0.406 pd=1.98 ps=3.96 $ LVT to stay within 50 mV at 40 uA in the collapse

* WBLX enable gate
XNHNC HOLDNC BL_EN SELGNDC VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ also discharges the strong gate, so the boosted edge keeps its timing
XNSGC1 SELGNDC PREB SGNC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSGC2 SGNC DATAB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPHNC1 HOLDNC BL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ also turns the strong pull-up off at the end of the write
XPHNC2 HOLDNC DATAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHNC3 HOLDNC PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBLX strong gate
XNSNC HOLDNC BOOST STRONGNC VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSNC HOLDNC BOOSTB STRONGNC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOFFC STRONGNC BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBLX output stage
XPSTRONGC WBLX STRONGNC VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XPWEAKC WBLX HOLDNC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT keeps the slow edge flatter across corners
XNHOLDC WBLX HOLDNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=2 ad=0.203 as=0.406 pd=1.98 ps=3.96 $ LVT to stay within 50 mV at 40 uA in the collapse

.ends wbl_driver
