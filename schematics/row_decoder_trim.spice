* row_decoder_trim: flops of A[5:2], two 2-to-4 predecoders (NOR2) and a NAND3 row gate with a word
* driver for each of the rows 0 and 15, typed out by schematics/row_decoder.py --kept 0,15 --name row_decoder_trim
.subckt row_decoder_trim A2 A3 A4 A5 CK WLEN WL0 WL1 VDD VSS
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
XG15 WLEN PA3 PB3 WLB15 VDD VSS nand3
XD15 WLB15 WL1 VDD VSS word_driver
.ends
