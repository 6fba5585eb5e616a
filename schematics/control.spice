* control: clock buffer, input flops, column decoder, WLEN, write pulses, SE and the sense bias,
* typed out by schematics/control.py
.subckt control CLK CE WE A0 A1 PD CK WLEN Y_B0 Y_B1 Y_B2 Y_B3 WS0 WS1 WS2 WS3 LOAD_B WEN RE SE NBIAS VSSA VDD VSS
XCK0 CLK CKB VDD VSS inv_4
XCK1 CKB CK VDD VSS inv_16
XFCE CE CK CEQ VDD VSS flop
XFWE WE CK WEQ VDD VSS flop
XFA0 A0 CK A0Q VDD VSS flop
XFA1 A1 CK A1Q VDD VSS flop
XIA0 A0Q A0QB VDD VSS inv_1
XIA1 A1Q A1QB VDD VSS inv_1
XFRE RD CK READ VDD VSS flop
XIRE READ READB VDD VSS inv_1
XRE READB RE VDD VSS inv_4
XWRITE CEQ WEQ WRITEB VDD VSS nand2
XDW1 CK DW1 VDD VSS delay
XDW2 DW1 DW2 VDD VSS delay
XDW3 DW2 DW3 VDD VSS inv_1
XDW4 DW3 DW4 VDD VSS inv_2
XDW5 DW4 DW5 VDD VSS inv_1
XDW6 DW5 CKD VDD VSS inv_2
XWLEN CK CKD CEQ WLENB VDD VSS nand3
XWLENI WLENB WLEN VDD VSS inv_4
XIWEIN WE WEB VDD VSS inv_1
XIA0IN A0 A0B VDD VSS inv_1
XIA1IN A1 A1B VDD VSS inv_1
XRDIN CE WEB RDB VDD VSS nand2
XRDINI RDB RD VDD VSS inv_1
XYD0 RD A1B A0B YD0 VDD VSS nand3
XFY0 YD0 CK YQ0 VDD VSS flop
XYI0 YQ0 YS0 VDD VSS inv_1
XYB0 YS0 Y_B0 VDD VSS inv_4
XYD1 RD A1B A0 YD1 VDD VSS nand3
XFY1 YD1 CK YQ1 VDD VSS flop
XYI1 YQ1 YS1 VDD VSS inv_1
XYB1 YS1 Y_B1 VDD VSS inv_4
XYD2 RD A1 A0B YD2 VDD VSS nand3
XFY2 YD2 CK YQ2 VDD VSS flop
XYI2 YQ2 YS2 VDD VSS inv_1
XYB2 YS2 Y_B2 VDD VSS inv_4
XYD3 RD A1 A0 YD3 VDD VSS nand3
XFY3 YD3 CK YQ3 VDD VSS flop
XYI3 YQ3 YS3 VDD VSS inv_1
XYB3 YS3 Y_B3 VDD VSS inv_4
XWRITEI WRITEB WRITE VDD VSS inv_1
XWP CK CKD WRITE WPB VDD VSS nand3
XWPI WPB WP VDD VSS inv_4
XWPB WP WPD VDD VSS inv_4
XWEN WPD WEN VDD VSS inv_4
XLB WPD LOAD_B VDD VSS inv_16
XWS0 WP A1QB A0QB WSB0 VDD VSS nand3
XWSI0 WSB0 WS0 VDD VSS inv_2
XWS1 WP A1QB A0Q WSB1 VDD VSS nand3
XWSI1 WSB1 WS1 VDD VSS inv_2
XWS2 WP A1Q A0QB WSB2 VDD VSS nand3
XWSI2 WSB2 WS2 VDD VSS inv_2
XWS3 WP A1Q A0Q WSB3 VDD VSS nand3
XWSI3 WSB3 WS3 VDD VSS inv_2
XDS1 WLEN DS1 VDD VSS delay
XDS2 DS1 DS2 VDD VSS delay
XDS3 DS2 DS3 VDD VSS inv_1
XDS4 DS3 WLD VDD VSS inv_2
XSET WLEN WLD READ SETB VDD VSS nand3
XCKDI CKD CKDB VDD VSS inv_1
XRESET CK CKDB RESETB VDD VSS nand2
XSR1 SETB SRB SR VDD VSS nand2
XSR2 RESETB SR SRB VDD VSS nand2
XSE SRB SE VDD VSS inv_8
XDP1 PD DP1 VDD VSS delay
XDP2 DP1 PDD VDD VSS delay
XPDF PD PDD PDFB VDD VSS nand2
XPDFI PDFB PDF VDD VSS inv_2
XBIAS PDF NBIAS VSSA VDD VSS sense_bias
.ends
