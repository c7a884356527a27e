* row cell alone, with no array

.subckt boost_row EN_B WBL0 WBLX0 RBL0 WWL VDD VSS
C0 WBL0 VSUBS 1f
C1 WBLX0 VSUBS 1f
C2 RBL0 VSUBS 1f
.ends
