* tile_trim: the tile with rows 0, 15 only, typed out by schematics/tile_trim.py
.subckt tile_trim CLK CE PD WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VSS WL15 SE SO3 SOB3 CD3 CDB3
XCONTROL CLK CE WE A0 A1 PD CK WLEN Y_B0 Y_B1 Y_B2 Y_B3 WS0 WS1 WS2 WS3 LOAD_B WEN RE SE NBIAS VSS VDD VSS control
XDECODER A2 A3 A4 A5 CK WLEN WL0 WL15 VDD VSS row_decoder_trim
XSLICE0 WL0 WL15 DL0_0 DLB0_0 DL1_0 DLB1_0 DL2_0 DLB2_0 DL3_0 DLB3_0 LOAD_B Y_B0 Y_B1 Y_B2 Y_B3 WS0 WS1 WS2 WS3 CD0 CDB0 SO0 SOB0 RE NBIAS VSS D0 WEN SE CK Q0 VDD VSS column_slice_trim
XSLICE1 WL0 WL15 DL0_1 DLB0_1 DL1_1 DLB1_1 DL2_1 DLB2_1 DL3_1 DLB3_1 LOAD_B Y_B0 Y_B1 Y_B2 Y_B3 WS0 WS1 WS2 WS3 CD1 CDB1 SO1 SOB1 RE NBIAS VSS D1 WEN SE CK Q1 VDD VSS column_slice_trim
XSLICE2 WL0 WL15 DL0_2 DLB0_2 DL1_2 DLB1_2 DL2_2 DLB2_2 DL3_2 DLB3_2 LOAD_B Y_B0 Y_B1 Y_B2 Y_B3 WS0 WS1 WS2 WS3 CD2 CDB2 SO2 SOB2 RE NBIAS VSS D2 WEN SE CK Q2 VDD VSS column_slice_trim
XSLICE3 WL0 WL15 DL0_3 DLB0_3 DL1_3 DLB1_3 DL2_3 DLB2_3 DL3_3 DLB3_3 LOAD_B Y_B0 Y_B1 Y_B2 Y_B3 WS0 WS1 WS2 WS3 CD3 CDB3 SO3 SOB3 RE NBIAS VSS D3 WEN SE CK Q3 VDD VSS column_slice_trim
.ends
