* column_slice_trim: four columns of bitcells over their read and write path,
* typed out by schematics/column_slice.py --rows 2 --name column_slice_trim
.subckt column_slice_trim WL0 WL1 DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 LOAD_B Y_B0 Y_B1 Y_B2 Y_B3 WS0 WS1 WS2 WS3 CD CDB SO SOB RE NBIAS VSSA D WE SE CK Q VDD VSS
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
XW0 DL0 DLB0 WD WDB WS0 VSS write_switch
XW1 DL1 DLB1 WD WDB WS1 VSS write_switch
XW2 DL2 DLB2 WD WDB WS2 VSS write_switch
XW3 DL3 DLB3 WD WDB WS3 VSS write_switch
XDRIVER DQ WE WD WDB VDD VSS write_driver
XLATCH SO SOB SE QL QB VDD VSS sense_latch
XFLOP D CK DQ VDD VSS flop
XOUT QL Q VDD VSS output_driver
.ends
