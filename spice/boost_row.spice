* Boosted write row
.subckt boost_row EN_B FLOAT_B HEADER_B RWL_B WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL RWL VVDD VDD VSS

* row driver and header
XDRV EN_B FLOAT_B HEADER_B RWL_B WWL RWL VVDD P1_GATE N1_GATE KICK_B TIE_B PREDRIVE HEADER_OFF VDD VSS wwl_driver

* cells
X0 WWL WBL0 WBLX0 RWL RBL0 Q0 QB0 VVDD VDD VSS bitcell
X1 WWL WBL1 WBLX1 RWL RBL1 Q1 QB1 VVDD VDD VSS bitcell
X2 WWL WBL2 WBLX2 RWL RBL2 Q2 QB2 VVDD VDD VSS bitcell
X3 WWL WBL3 WBLX3 RWL RBL3 Q3 QB3 VVDD VDD VSS bitcell
X4 WWL WBL4 WBLX4 RWL RBL4 Q4 QB4 VVDD VDD VSS bitcell
X5 WWL WBL5 WBLX5 RWL RBL5 Q5 QB5 VVDD VDD VSS bitcell
X6 WWL WBL6 WBLX6 RWL RBL6 Q6 QB6 VVDD VDD VSS bitcell
X7 WWL WBL7 WBLX7 RWL RBL7 Q7 QB7 VVDD VDD VSS bitcell
X8 WWL WBL8 WBLX8 RWL RBL8 Q8 QB8 VVDD VDD VSS bitcell
X9 WWL WBL9 WBLX9 RWL RBL9 Q9 QB9 VVDD VDD VSS bitcell
X10 WWL WBL10 WBLX10 RWL RBL10 Q10 QB10 VVDD VDD VSS bitcell
X11 WWL WBL11 WBLX11 RWL RBL11 Q11 QB11 VVDD VDD VSS bitcell
X12 WWL WBL12 WBLX12 RWL RBL12 Q12 QB12 VVDD VDD VSS bitcell
X13 WWL WBL13 WBLX13 RWL RBL13 Q13 QB13 VVDD VDD VSS bitcell
X14 WWL WBL14 WBLX14 RWL RBL14 Q14 QB14 VVDD VDD VSS bitcell
X15 WWL WBL15 WBLX15 RWL RBL15 Q15 QB15 VVDD VDD VSS bitcell
.ends boost_row
