* column_slice: four columns of bitcells over their read and write path,
* typed out by schematics/column_slice.py
.subckt column_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 LOAD_B Y_B0 Y_B1 Y_B2 Y_B3 WS0 WS1 WS2 WS3 CD CDB SO SOB RE NBIAS VSSA D WE SE CK Q VDD VSS
XSENSE CD CDB SO SOB RE NBIAS VSSA VDD VSS hbt_sense
XCDLOAD CD CDB VDD VSS cd_load
XY0 DL0 DLB0 CD CDB Y_B0 VDD y_switch
XY1 DL1 DLB1 CD CDB Y_B1 VDD y_switch
XY2 DL2 DLB2 CD CDB Y_B2 VDD y_switch
XY3 DL3 DLB3 CD CDB Y_B3 VDD y_switch
XDL0 DL0 DLB0 LOAD_B VDD dl_load
XDL1 DL1 DLB1 LOAD_B VDD dl_load
XDL2 DL2 DLB2 LOAD_B VDD dl_load
XDL3 DL3 DLB3 LOAD_B VDD dl_load
XB0_0 DL0 DLB0 WL0 VDD VSS bitcell
XB0_1 DL1 DLB1 WL0 VDD VSS bitcell
XB0_2 DL2 DLB2 WL0 VDD VSS bitcell
XB0_3 DL3 DLB3 WL0 VDD VSS bitcell
XB1_0 DL0 DLB0 WL1 VDD VSS bitcell
XB1_1 DL1 DLB1 WL1 VDD VSS bitcell
XB1_2 DL2 DLB2 WL1 VDD VSS bitcell
XB1_3 DL3 DLB3 WL1 VDD VSS bitcell
XB2_0 DL0 DLB0 WL2 VDD VSS bitcell
XB2_1 DL1 DLB1 WL2 VDD VSS bitcell
XB2_2 DL2 DLB2 WL2 VDD VSS bitcell
XB2_3 DL3 DLB3 WL2 VDD VSS bitcell
XB3_0 DL0 DLB0 WL3 VDD VSS bitcell
XB3_1 DL1 DLB1 WL3 VDD VSS bitcell
XB3_2 DL2 DLB2 WL3 VDD VSS bitcell
XB3_3 DL3 DLB3 WL3 VDD VSS bitcell
XB4_0 DL0 DLB0 WL4 VDD VSS bitcell
XB4_1 DL1 DLB1 WL4 VDD VSS bitcell
XB4_2 DL2 DLB2 WL4 VDD VSS bitcell
XB4_3 DL3 DLB3 WL4 VDD VSS bitcell
XB5_0 DL0 DLB0 WL5 VDD VSS bitcell
XB5_1 DL1 DLB1 WL5 VDD VSS bitcell
XB5_2 DL2 DLB2 WL5 VDD VSS bitcell
XB5_3 DL3 DLB3 WL5 VDD VSS bitcell
XB6_0 DL0 DLB0 WL6 VDD VSS bitcell
XB6_1 DL1 DLB1 WL6 VDD VSS bitcell
XB6_2 DL2 DLB2 WL6 VDD VSS bitcell
XB6_3 DL3 DLB3 WL6 VDD VSS bitcell
XB7_0 DL0 DLB0 WL7 VDD VSS bitcell
XB7_1 DL1 DLB1 WL7 VDD VSS bitcell
XB7_2 DL2 DLB2 WL7 VDD VSS bitcell
XB7_3 DL3 DLB3 WL7 VDD VSS bitcell
XB8_0 DL0 DLB0 WL8 VDD VSS bitcell
XB8_1 DL1 DLB1 WL8 VDD VSS bitcell
XB8_2 DL2 DLB2 WL8 VDD VSS bitcell
XB8_3 DL3 DLB3 WL8 VDD VSS bitcell
XB9_0 DL0 DLB0 WL9 VDD VSS bitcell
XB9_1 DL1 DLB1 WL9 VDD VSS bitcell
XB9_2 DL2 DLB2 WL9 VDD VSS bitcell
XB9_3 DL3 DLB3 WL9 VDD VSS bitcell
XB10_0 DL0 DLB0 WL10 VDD VSS bitcell
XB10_1 DL1 DLB1 WL10 VDD VSS bitcell
XB10_2 DL2 DLB2 WL10 VDD VSS bitcell
XB10_3 DL3 DLB3 WL10 VDD VSS bitcell
XB11_0 DL0 DLB0 WL11 VDD VSS bitcell
XB11_1 DL1 DLB1 WL11 VDD VSS bitcell
XB11_2 DL2 DLB2 WL11 VDD VSS bitcell
XB11_3 DL3 DLB3 WL11 VDD VSS bitcell
XB12_0 DL0 DLB0 WL12 VDD VSS bitcell
XB12_1 DL1 DLB1 WL12 VDD VSS bitcell
XB12_2 DL2 DLB2 WL12 VDD VSS bitcell
XB12_3 DL3 DLB3 WL12 VDD VSS bitcell
XB13_0 DL0 DLB0 WL13 VDD VSS bitcell
XB13_1 DL1 DLB1 WL13 VDD VSS bitcell
XB13_2 DL2 DLB2 WL13 VDD VSS bitcell
XB13_3 DL3 DLB3 WL13 VDD VSS bitcell
XB14_0 DL0 DLB0 WL14 VDD VSS bitcell
XB14_1 DL1 DLB1 WL14 VDD VSS bitcell
XB14_2 DL2 DLB2 WL14 VDD VSS bitcell
XB14_3 DL3 DLB3 WL14 VDD VSS bitcell
XB15_0 DL0 DLB0 WL15 VDD VSS bitcell
XB15_1 DL1 DLB1 WL15 VDD VSS bitcell
XB15_2 DL2 DLB2 WL15 VDD VSS bitcell
XB15_3 DL3 DLB3 WL15 VDD VSS bitcell
XW0 DL0 DLB0 WD WDB WS0 VSS write_switch
XW1 DL1 DLB1 WD WDB WS1 VSS write_switch
XW2 DL2 DLB2 WD WDB WS2 VSS write_switch
XW3 DL3 DLB3 WD WDB WS3 VSS write_switch
XDRIVER DQ WE WD WDB VDD VSS write_driver
XLATCH SO SOB SE QL QB VDD VSS sense_latch
XFLOP D CK DQ VDD VSS flop
XOUT QL Q VDD VSS output_driver
.ends
