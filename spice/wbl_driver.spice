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

* Data buffer
XPDATA DATA DATAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDATA DATA DATAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRE inverter
XPPRE PREB PRE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ LVT so PREB rises early in the PRE edge
XNPRE PREB PRE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBL select decode
XNSGT1 SELGNDT PREB SGNT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSGT2 SGNT DATA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSGT1 SELGNDT PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSGT2 SELGNDT DATA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBL enable gates
XNHNT HOLDNT BL_EN SELGNDT VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ BL_EN next to the output, its source node is decoded low ahead of time
XPHNT1 HOLDNT BL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHNT2 HOLDNT DATA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHNT3 HOLDNT PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSNT1 STRONGNT BL_EN SNBT VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNSNT2 SNBT BOOST SELGNDT VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pull-up in boost mode only
XPSNT1 STRONGNT BL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSNT2 STRONGNT DATA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSNT3 STRONGNT PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSNT4 STRONGNT BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBL output stage
XPSTRONGT WBL STRONGNT VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XPWEAKT WBL HOLDNT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT keeps the slow edge flatter across corners
XNHOLDT WBL HOLDNT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=2 ad=0.203 as=0.406 pd=1.98 ps=3.96 $ LVT to stay within 50 mV at 40 uA in the collapse

* WBLX select decode
XNSGC1 SELGNDC PREB SGNC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSGC2 SGNC DATAB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSGC1 SELGNDC PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSGC2 SELGNDC DATAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBLX enable gates
XNHNC HOLDNC BL_EN SELGNDC VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ BL_EN next to the output, its source node is decoded low ahead of time
XPHNC1 HOLDNC BL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHNC2 HOLDNC DATAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHNC3 HOLDNC PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSNC1 STRONGNC BL_EN SNBC VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNSNC2 SNBC BOOST SELGNDC VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pull-up in boost mode only
XPSNC1 STRONGNC BL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSNC2 STRONGNC DATAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSNC3 STRONGNC PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSNC4 STRONGNC BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBLX output stage
XPSTRONGC WBLX STRONGNC VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XPWEAKC WBLX HOLDNC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT keeps the slow edge flatter across corners
XNHOLDC WBLX HOLDNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=2 ad=0.203 as=0.406 pd=1.98 ps=3.96 $ LVT to stay within 50 mV at 40 uA in the collapse

.ends wbl_driver
