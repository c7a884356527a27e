* Register-file slice

.subckt ustboost_write CLK WE RE SEL BOOST_EN SIC_EN T1_0 T1_1 T2_0 T2_1 T2_2
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PCH_N RWL_EN RWL_ENB RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VSS

* control and delays
Xcontrol CLK WE RE BOOST_EN SIC_EN T1_DONE T2_DONE T2_END HOLD RUN WWL_EN FLOAT HDR_OFF
+ BL_EN PRE RWL_EN RWL_ENB PCH_N BOOST SIC VDD VSS write_control
Xreplica RUN T1_0 T1_1 T1_DONE VDD VSS replica_delay
Xdelay BL_EN T2_0 T2_1 T2_2 T2_DONE T2_END VDD VSS delay_line

* selected row and the other 15 row drivers
Xselect HOLD SEL WWL_EN FLOAT HDR_OFF RWL_EN EN_B FLOAT_B HEADER_B RWL_B VDD VSS row_select
Xrow EN_B FLOAT_B HEADER_B RWL_B
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLX0 WBLX1 WBLX2 WBLX3 WBLX4 WBLX5 WBLX6 WBLX7 WBLX8 WBLX9 WBLX10 WBLX11 WBLX12 WBLX13 WBLX14 WBLX15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL RWL VVDD VDD VSS boost_row
Xrowload HOLD WWL_EN FLOAT HDR_OFF RWL_EN VDD VSS row_load

* bitline drivers
Xwrite0 HOLD D0 BL_EN PRE BOOST WBL0 WBLX0 VDD VSS wbl_driver
Xwrite1 HOLD D1 BL_EN PRE BOOST WBL1 WBLX1 VDD VSS wbl_driver
Xwrite2 HOLD D2 BL_EN PRE BOOST WBL2 WBLX2 VDD VSS wbl_driver
Xwrite3 HOLD D3 BL_EN PRE BOOST WBL3 WBLX3 VDD VSS wbl_driver
Xwrite4 HOLD D4 BL_EN PRE BOOST WBL4 WBLX4 VDD VSS wbl_driver
Xwrite5 HOLD D5 BL_EN PRE BOOST WBL5 WBLX5 VDD VSS wbl_driver
Xwrite6 HOLD D6 BL_EN PRE BOOST WBL6 WBLX6 VDD VSS wbl_driver
Xwrite7 HOLD D7 BL_EN PRE BOOST WBL7 WBLX7 VDD VSS wbl_driver
Xwrite8 HOLD D8 BL_EN PRE BOOST WBL8 WBLX8 VDD VSS wbl_driver
Xwrite9 HOLD D9 BL_EN PRE BOOST WBL9 WBLX9 VDD VSS wbl_driver
Xwrite10 HOLD D10 BL_EN PRE BOOST WBL10 WBLX10 VDD VSS wbl_driver
Xwrite11 HOLD D11 BL_EN PRE BOOST WBL11 WBLX11 VDD VSS wbl_driver
Xwrite12 HOLD D12 BL_EN PRE BOOST WBL12 WBLX12 VDD VSS wbl_driver
Xwrite13 HOLD D13 BL_EN PRE BOOST WBL13 WBLX13 VDD VSS wbl_driver
Xwrite14 HOLD D14 BL_EN PRE BOOST WBL14 WBLX14 VDD VSS wbl_driver
Xwrite15 HOLD D15 BL_EN PRE BOOST WBL15 WBLX15 VDD VSS wbl_driver

* unselected cells on each column
Xcolumn0 WBL0 WBLX0 RBL0 VDD VSS column_load
Xcolumn1 WBL1 WBLX1 RBL1 VDD VSS column_load
Xcolumn2 WBL2 WBLX2 RBL2 VDD VSS column_load
Xcolumn3 WBL3 WBLX3 RBL3 VDD VSS column_load
Xcolumn4 WBL4 WBLX4 RBL4 VDD VSS column_load
Xcolumn5 WBL5 WBLX5 RBL5 VDD VSS column_load
Xcolumn6 WBL6 WBLX6 RBL6 VDD VSS column_load
Xcolumn7 WBL7 WBLX7 RBL7 VDD VSS column_load
Xcolumn8 WBL8 WBLX8 RBL8 VDD VSS column_load
Xcolumn9 WBL9 WBLX9 RBL9 VDD VSS column_load
Xcolumn10 WBL10 WBLX10 RBL10 VDD VSS column_load
Xcolumn11 WBL11 WBLX11 RBL11 VDD VSS column_load
Xcolumn12 WBL12 WBLX12 RBL12 VDD VSS column_load
Xcolumn13 WBL13 WBLX13 RBL13 VDD VSS column_load
Xcolumn14 WBL14 WBLX14 RBL14 VDD VSS column_load
Xcolumn15 WBL15 WBLX15 RBL15 VDD VSS column_load

* wire estimates
Cwwl_en WWL_EN VSS 12f $ 54.4 um down the array's 16 rows at 0.22 fF/um, the extracted array's bitline wire a um
Cen_b EN_B VSS 2f $ select to driver
Cfloat_b FLOAT_B VSS 2f $ select to driver
Cheader_b HEADER_B VSS 2f $ select to driver
Crwl_b RWL_B VSS 2f $ select to driver
Cfloat FLOAT VSS 12f $ 54.4 um down the array's 16 rows at 0.22 fF/um, the extracted array's bitline wire a um
Chdr_off HDR_OFF VSS 12f $ 54.4 um down the array's 16 rows at 0.22 fF/um, the extracted array's bitline wire a um
Crwl_en RWL_EN VSS 25f $ 12 fF down the array's 16 rows as WWL_EN, and 13 fF along the 16 read columns
Crwl_enb RWL_ENB VSS 13f $ 16 columns
Chold HOLD VSS 25f $ 12 fF down the array's 16 rows as WWL_EN, and 13 fF along the 16 bitline drivers
Cbl_en BL_EN VSS 13f $ 16 columns
Cpre PRE VSS 13f $ 16 columns
Cboost BOOST VSS 13f $ 16 columns
* Bitline wire of the other 15 rows: the extracted rf_array's wire a row on the worst column (WBL 0.714,
* WBLX 0.742, RBL 0.746 fF, signoff extract of rf_array) times 15.
Cwbl0 WBL0 VSS 10.7f
Cwblx0 WBLX0 VSS 11.1f
Crbl0 RBL0 VSS 11.2f
Cwbl1 WBL1 VSS 10.7f
Cwblx1 WBLX1 VSS 11.1f
Crbl1 RBL1 VSS 11.2f
Cwbl2 WBL2 VSS 10.7f
Cwblx2 WBLX2 VSS 11.1f
Crbl2 RBL2 VSS 11.2f
Cwbl3 WBL3 VSS 10.7f
Cwblx3 WBLX3 VSS 11.1f
Crbl3 RBL3 VSS 11.2f
Cwbl4 WBL4 VSS 10.7f
Cwblx4 WBLX4 VSS 11.1f
Crbl4 RBL4 VSS 11.2f
Cwbl5 WBL5 VSS 10.7f
Cwblx5 WBLX5 VSS 11.1f
Crbl5 RBL5 VSS 11.2f
Cwbl6 WBL6 VSS 10.7f
Cwblx6 WBLX6 VSS 11.1f
Crbl6 RBL6 VSS 11.2f
Cwbl7 WBL7 VSS 10.7f
Cwblx7 WBLX7 VSS 11.1f
Crbl7 RBL7 VSS 11.2f
Cwbl8 WBL8 VSS 10.7f
Cwblx8 WBLX8 VSS 11.1f
Crbl8 RBL8 VSS 11.2f
Cwbl9 WBL9 VSS 10.7f
Cwblx9 WBLX9 VSS 11.1f
Crbl9 RBL9 VSS 11.2f
Cwbl10 WBL10 VSS 10.7f
Cwblx10 WBLX10 VSS 11.1f
Crbl10 RBL10 VSS 11.2f
Cwbl11 WBL11 VSS 10.7f
Cwblx11 WBLX11 VSS 11.1f
Crbl11 RBL11 VSS 11.2f
Cwbl12 WBL12 VSS 10.7f
Cwblx12 WBLX12 VSS 11.1f
Crbl12 RBL12 VSS 11.2f
Cwbl13 WBL13 VSS 10.7f
Cwblx13 WBLX13 VSS 11.1f
Crbl13 RBL13 VSS 11.2f
Cwbl14 WBL14 VSS 10.7f
Cwblx14 WBLX14 VSS 11.1f
Crbl14 RBL14 VSS 11.2f
Cwbl15 WBL15 VSS 10.7f
Cwblx15 WBLX15 VSS 11.1f
Crbl15 RBL15 VSS 11.2f
.ends ustboost_write

.subckt ustboost CLK WE RE SEL BOOST_EN SIC_EN T1_0 T1_1 T2_0 T2_1 T2_2
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
Xslice CLK WE RE SEL BOOST_EN SIC_EN T1_0 T1_1 T2_0 T2_1 T2_2
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PCH_N RWL_EN RWL_ENB RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VSS ustboost_write

* read columns
Xread0 RBL0 PCH_N RWL_EN RWL_ENB Q0 VDD VSS read_column
Xread1 RBL1 PCH_N RWL_EN RWL_ENB Q1 VDD VSS read_column
Xread2 RBL2 PCH_N RWL_EN RWL_ENB Q2 VDD VSS read_column
Xread3 RBL3 PCH_N RWL_EN RWL_ENB Q3 VDD VSS read_column
Xread4 RBL4 PCH_N RWL_EN RWL_ENB Q4 VDD VSS read_column
Xread5 RBL5 PCH_N RWL_EN RWL_ENB Q5 VDD VSS read_column
Xread6 RBL6 PCH_N RWL_EN RWL_ENB Q6 VDD VSS read_column
Xread7 RBL7 PCH_N RWL_EN RWL_ENB Q7 VDD VSS read_column
Xread8 RBL8 PCH_N RWL_EN RWL_ENB Q8 VDD VSS read_column
Xread9 RBL9 PCH_N RWL_EN RWL_ENB Q9 VDD VSS read_column
Xread10 RBL10 PCH_N RWL_EN RWL_ENB Q10 VDD VSS read_column
Xread11 RBL11 PCH_N RWL_EN RWL_ENB Q11 VDD VSS read_column
Xread12 RBL12 PCH_N RWL_EN RWL_ENB Q12 VDD VSS read_column
Xread13 RBL13 PCH_N RWL_EN RWL_ENB Q13 VDD VSS read_column
Xread14 RBL14 PCH_N RWL_EN RWL_ENB Q14 VDD VSS read_column
Xread15 RBL15 PCH_N RWL_EN RWL_ENB Q15 VDD VSS read_column
.ends ustboost
