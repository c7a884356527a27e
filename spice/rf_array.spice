* Register-file array of 16 boosted write rows
.subckt rf_array EN_B0 EN_B1 EN_B2 EN_B3 EN_B4 EN_B5 EN_B6 EN_B7 EN_B8 EN_B9 EN_B10 EN_B11 EN_B12 EN_B13 EN_B14 EN_B15 FLOAT_B0 FLOAT_B1 FLOAT_B2 FLOAT_B3 FLOAT_B4 FLOAT_B5 FLOAT_B6 FLOAT_B7 FLOAT_B8 FLOAT_B9 FLOAT_B10 FLOAT_B11 FLOAT_B12 FLOAT_B13 FLOAT_B14 FLOAT_B15 HEADER_B0 HEADER_B1 HEADER_B2 HEADER_B3 HEADER_B4 HEADER_B5 HEADER_B6 HEADER_B7 HEADER_B8 HEADER_B9 HEADER_B10 HEADER_B11 HEADER_B12 HEADER_B13 HEADER_B14 HEADER_B15 RWL_B0 RWL_B1 RWL_B2 RWL_B3 RWL_B4 RWL_B5 RWL_B6 RWL_B7 RWL_B8 RWL_B9 RWL_B10 RWL_B11 RWL_B12 RWL_B13 RWL_B14 RWL_B15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VVDD0 VVDD1 VVDD2 VVDD3 VVDD4 VVDD5 VVDD6 VVDD7 VVDD8 VVDD9 VVDD10 VVDD11 VVDD12 VVDD13 VVDD14 VVDD15 VDD VSS

* rows, odd ones drawn mirrored onto the shared VDD rail
X0 EN_B0 FLOAT_B0 HEADER_B0 RWL_B0 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL0 RWL0 VVDD0 VDD VSS boost_row
X1 EN_B1 FLOAT_B1 HEADER_B1 RWL_B1 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL1 RWL1 VVDD1 VDD VSS boost_row
X2 EN_B2 FLOAT_B2 HEADER_B2 RWL_B2 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL2 RWL2 VVDD2 VDD VSS boost_row
X3 EN_B3 FLOAT_B3 HEADER_B3 RWL_B3 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL3 RWL3 VVDD3 VDD VSS boost_row
X4 EN_B4 FLOAT_B4 HEADER_B4 RWL_B4 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL4 RWL4 VVDD4 VDD VSS boost_row
X5 EN_B5 FLOAT_B5 HEADER_B5 RWL_B5 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL5 RWL5 VVDD5 VDD VSS boost_row
X6 EN_B6 FLOAT_B6 HEADER_B6 RWL_B6 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL6 RWL6 VVDD6 VDD VSS boost_row
X7 EN_B7 FLOAT_B7 HEADER_B7 RWL_B7 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL7 RWL7 VVDD7 VDD VSS boost_row
X8 EN_B8 FLOAT_B8 HEADER_B8 RWL_B8 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL8 RWL8 VVDD8 VDD VSS boost_row
X9 EN_B9 FLOAT_B9 HEADER_B9 RWL_B9 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL9 RWL9 VVDD9 VDD VSS boost_row
X10 EN_B10 FLOAT_B10 HEADER_B10 RWL_B10 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL10 RWL10 VVDD10 VDD VSS boost_row
X11 EN_B11 FLOAT_B11 HEADER_B11 RWL_B11 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL11 RWL11 VVDD11 VDD VSS boost_row
X12 EN_B12 FLOAT_B12 HEADER_B12 RWL_B12 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL12 RWL12 VVDD12 VDD VSS boost_row
X13 EN_B13 FLOAT_B13 HEADER_B13 RWL_B13 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL13 RWL13 VVDD13 VDD VSS boost_row
X14 EN_B14 FLOAT_B14 HEADER_B14 RWL_B14 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL14 RWL14 VVDD14 VDD VSS boost_row
X15 EN_B15 FLOAT_B15 HEADER_B15 RWL_B15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL15 RWL15 VVDD15 VDD VSS boost_row
.ends rf_array
