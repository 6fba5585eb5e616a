* row_decoder: flops of A[5:2], two 2-to-4 predecoders (NOR2) and a NAND3 row gate with a word
* driver for each of the 16 rows, typed out by schematics/row_decoder.py
.subckt row_decoder A2 A3 A4 A5 CK WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
XF2 A2 CK Q2 VDD VSS flop
XF3 A3 CK Q3 VDD VSS flop
XF4 A4 CK Q4 VDD VSS flop
XF5 A5 CK Q5 VDD VSS flop
XI2 Q2 QB2 VDD VSS inv_1
XI3 Q3 QB3 VDD VSS inv_1
XI4 Q4 QB4 VDD VSS inv_1
XI5 Q5 QB5 VDD VSS inv_1
XPA0 Q2 Q3 PA0 VDD VSS nor2
XPA1 QB2 Q3 PA1 VDD VSS nor2
XPA2 Q2 QB3 PA2 VDD VSS nor2
XPA3 QB2 QB3 PA3 VDD VSS nor2
XPB0 Q4 Q5 PB0 VDD VSS nor2
XPB1 QB4 Q5 PB1 VDD VSS nor2
XPB2 Q4 QB5 PB2 VDD VSS nor2
XPB3 QB4 QB5 PB3 VDD VSS nor2
XG0 WLEN PA0 PB0 WLB0 VDD VSS nand3
XD0 WLB0 WL0 VDD VSS word_driver
XG1 WLEN PA1 PB0 WLB1 VDD VSS nand3
XD1 WLB1 WL1 VDD VSS word_driver
XG2 WLEN PA2 PB0 WLB2 VDD VSS nand3
XD2 WLB2 WL2 VDD VSS word_driver
XG3 WLEN PA3 PB0 WLB3 VDD VSS nand3
XD3 WLB3 WL3 VDD VSS word_driver
XG4 WLEN PA0 PB1 WLB4 VDD VSS nand3
XD4 WLB4 WL4 VDD VSS word_driver
XG5 WLEN PA1 PB1 WLB5 VDD VSS nand3
XD5 WLB5 WL5 VDD VSS word_driver
XG6 WLEN PA2 PB1 WLB6 VDD VSS nand3
XD6 WLB6 WL6 VDD VSS word_driver
XG7 WLEN PA3 PB1 WLB7 VDD VSS nand3
XD7 WLB7 WL7 VDD VSS word_driver
XG8 WLEN PA0 PB2 WLB8 VDD VSS nand3
XD8 WLB8 WL8 VDD VSS word_driver
XG9 WLEN PA1 PB2 WLB9 VDD VSS nand3
XD9 WLB9 WL9 VDD VSS word_driver
XG10 WLEN PA2 PB2 WLB10 VDD VSS nand3
XD10 WLB10 WL10 VDD VSS word_driver
XG11 WLEN PA3 PB2 WLB11 VDD VSS nand3
XD11 WLB11 WL11 VDD VSS word_driver
XG12 WLEN PA0 PB3 WLB12 VDD VSS nand3
XD12 WLB12 WL12 VDD VSS word_driver
XG13 WLEN PA1 PB3 WLB13 VDD VSS nand3
XD13 WLB13 WL13 VDD VSS word_driver
XG14 WLEN PA2 PB3 WLB14 VDD VSS nand3
XD14 WLB14 WL14 VDD VSS word_driver
XG15 WLEN PA3 PB3 WLB15 VDD VSS nand3
XD15 WLB15 WL15 VDD VSS word_driver
.ends
