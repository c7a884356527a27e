* array whose columns grow in capacitance from bit 0 to bit 15

.subckt boost_row EN_B WBL0 WBLX0 RBL0 WWL VDD VSS
C0 WBL0 VSUBS 100f
C1 WBLX0 VSUBS 100f
C2 RBL0 VSUBS 100f
.ends

.subckt rf_array EN_B0 EN_B1 EN_B2 EN_B3 EN_B4 EN_B5 EN_B6 EN_B7 EN_B8 EN_B9 EN_B10 EN_B11 EN_B12 EN_B13 EN_B14 EN_B15
+ FLOAT_B0 FLOAT_B1 FLOAT_B2 FLOAT_B3 FLOAT_B4 FLOAT_B5 FLOAT_B6 FLOAT_B7 FLOAT_B8 FLOAT_B9 FLOAT_B10 FLOAT_B11 FLOAT_B12 FLOAT_B13 FLOAT_B14 FLOAT_B15
+ HEADER_B0 HEADER_B1 HEADER_B2 HEADER_B3 HEADER_B4 HEADER_B5 HEADER_B6 HEADER_B7 HEADER_B8 HEADER_B9 HEADER_B10 HEADER_B11 HEADER_B12 HEADER_B13 HEADER_B14 HEADER_B15
+ RWL_B0 RWL_B1 RWL_B2 RWL_B3 RWL_B4 RWL_B5 RWL_B6 RWL_B7 RWL_B8 RWL_B9 RWL_B10 RWL_B11 RWL_B12 RWL_B13 RWL_B14 RWL_B15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VVDD0 VVDD1 VVDD2 VVDD3 VVDD4 VVDD5 VVDD6 VVDD7 VVDD8 VVDD9 VVDD10 VVDD11 VVDD12 VVDD13 VVDD14 VVDD15
+ VDD VSS
X0 WWL5 WBL0 WBLX0 RWL5 RBL0 a_10_20# a_12_20# VVDD5 VDD VSS bitcell
C0 WBL0 VSUBS 32f
C1 WBLX0 VSUBS 31f
C2 WBL0 WBLX0 1e-15
C3 RBL0 VSUBS 8fF
C4 RBL0 a_0_40# 0.001p
C5 WBL1 VSUBS 33f
C6 WBLX1 VSUBS 30f
C7 WBL1 WBLX1 1e-15
C8 RBL1 VSUBS 9fF
C9 RBL1 a_1_40# 0.001p
C10 WBL2 VSUBS 34f
C11 WBLX2 VSUBS 29f
C12 WBL2 WBLX2 1e-15
C13 RBL2 VSUBS 10fF
C14 RBL2 a_2_40# 0.001p
C15 WBL3 VSUBS 35f
C16 WBLX3 VSUBS 28f
C17 WBL3 WBLX3 1e-15
C18 RBL3 VSUBS 11fF
C19 RBL3 a_3_40# 0.001p
C20 WBL4 VSUBS 36f
C21 WBLX4 VSUBS 27f
C22 WBL4 WBLX4 1e-15
C23 RBL4 VSUBS 12fF
C24 RBL4 a_4_40# 0.001p
C25 WBL5 VSUBS 37f
C26 WBLX5 VSUBS 26f
C27 WBL5 WBLX5 1e-15
C28 RBL5 VSUBS 13fF
C29 RBL5 a_5_40# 0.001p
C30 WBL6 VSUBS 38f
C31 WBLX6 VSUBS 25f
C32 WBL6 WBLX6 1e-15
C33 RBL6 VSUBS 14fF
C34 RBL6 a_6_40# 0.001p
C35 WBL7 VSUBS 39f
C36 WBLX7 VSUBS 24f
C37 WBL7 WBLX7 1e-15
C38 RBL7 VSUBS 15fF
C39 RBL7 a_7_40# 0.001p
C40 WBL8 VSUBS 40f
C41 WBLX8 VSUBS 23f
C42 WBL8 WBLX8 1e-15
C43 RBL8 VSUBS 16fF
C44 RBL8 a_8_40# 0.001p
C45 WBL9 VSUBS 41f
C46 WBLX9 VSUBS 22f
C47 WBL9 WBLX9 1e-15
C48 RBL9 VSUBS 17fF
C49 RBL9 a_9_40# 0.001p
C50 WBL10 VSUBS 42f
C51 WBLX10 VSUBS 21f
C52 WBL10 WBLX10 1e-15
C53 RBL10 VSUBS 18fF
C54 RBL10 a_10_40# 0.001p
C55 WBL11 VSUBS 43f
C56 WBLX11 VSUBS 20f
C57 WBL11 WBLX11 1e-15
C58 RBL11 VSUBS 19fF
C59 RBL11 a_11_40# 0.001p
C60 WBL12 VSUBS 44f
C61 WBLX12 VSUBS 19f
C62 WBL12 WBLX12 1e-15
C63 RBL12 VSUBS 20fF
C64 RBL12 a_12_40# 0.001p
C65 WBL13 VSUBS 45f
C66 WBLX13 VSUBS 18f
C67 WBL13 WBLX13 1e-15
C68 RBL13 VSUBS 21fF
C69 RBL13 a_13_40# 0.001p
C70 WBL14 VSUBS 46f
C71 WBLX14 VSUBS 17f
C72 WBL14 WBLX14 1e-15
C73 RBL14 VSUBS 22fF
C74 RBL14 a_14_40# 0.001p
C75 WBL15 VSUBS 47f
C76 WBLX15 VSUBS 16f
C77 WBL15 WBLX15 1e-15
C78 RBL15 VSUBS 23fF
C79 RBL15 a_15_40# 0.001p
C900 WWL5 VSUBS 20f
C901 a_10_20# a_12_20# 0.2f
.ends

