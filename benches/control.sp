Control block over a read, a write, an idle cycle and a read, its lines loaded as in the tile
* Typed out by benches/control_bench.py.
* Every line carries the leaf cells that it drives in four slices, or in the row decoder, and the
* wiring that our extractor finds for it in the drawn column slice (four times) and row decoder,
* less the leaf cells' own part, lumped at the port. The routes from the control block to the
* slices and to the decoder are not drawn yet and are not included. The tail switch and mirror of
* each hbt_sense are kit devices of the tile's sizes, the switch's drain held at 0.35 V for the
* pair's emitters. SO - SOB of every latch is +100 mV for the first read and -100 mV for the second.
* The first latch drives the slice's output driver into 10 fF, the Q pin.
* The addressed row gate drives the word driver and the row of 16 bitcells of the wordline
* bench, so the far end of the word line is timed in the same run.

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK
* 200 MHz with 50 ps ramps, rising through 50% at 1ns and every 5ns after.
VCLK clk 0 PULSE(0 {vdd} 0.975n 50p 50p 2.45n 5n)

* INPUTS
* Cycles: read of column 1, write of column 2, idle, read of column 3, idle. Each input changes
* 0.5ns after CLK falls. The flops start as after an idle cycle, with the first cycle's
* inputs in their masters.
VCE ce 0 PWL(0 {vdd} 8.975n {vdd} 9.025n 0 13.975n 0 14.025n {vdd} 18.975n {vdd} 19.025n 0)
VWE we 0 PWL(0 0 3.975n 0 4.025n {vdd} 8.975n {vdd} 9.025n 0)
VA0 a0 0 PWL(0 {vdd} 3.975n {vdd} 4.025n 0 13.975n 0 14.025n {vdd} 18.975n {vdd} 19.025n 0)
VA1 a1 0 PWL(0 0 3.975n 0 4.025n {vdd} 8.975n {vdd} 9.025n 0 13.975n 0 14.025n {vdd} 18.975n {vdd} 19.025n 0)

* PD
* The first run times the filter with a pulse from 0.1 ns, before the first clock edge. The second
* run has a pulse 30% shorter than that time at 12ns, in the idle cycle.
.param pd_start=0.1n pd_width=2n
VPD pd 0 PWL(0 0 {pd_start} 0 {pd_start+50p} {vdd} {pd_start+50p+pd_width} {vdd} {pd_start+100p+pd_width} 0)

* BLOCK
XDUT clk ce we a0 a1 pd ck wlen y_b0 y_b1 y_b2 y_b3 ws0 ws1 ws2 ws3 load_b wen re se nbias 0 vdd 0 control
.ic v(xdut.xfce_m)=0 v(xdut.xfce_mb)={vdd} v(xdut.xfce_s)=0 v(xdut.xfce_sb)={vdd}
.ic v(xdut.xfwe_m)={vdd} v(xdut.xfwe_mb)=0 v(xdut.xfwe_s)=0 v(xdut.xfwe_sb)={vdd}
.ic v(xdut.xfa0_m)=0 v(xdut.xfa0_mb)={vdd} v(xdut.xfa0_s)=0 v(xdut.xfa0_sb)={vdd}
.ic v(xdut.xfa1_m)={vdd} v(xdut.xfa1_mb)=0 v(xdut.xfa1_s)=0 v(xdut.xfa1_sb)={vdd}
.ic v(xdut.xfy0_m)=0 v(xdut.xfy0_mb)={vdd} v(xdut.xfy0_s)={vdd} v(xdut.xfy0_sb)=0
.ic v(xdut.xfy1_m)={vdd} v(xdut.xfy1_mb)=0 v(xdut.xfy1_s)={vdd} v(xdut.xfy1_sb)=0
.ic v(xdut.xfy2_m)=0 v(xdut.xfy2_mb)={vdd} v(xdut.xfy2_s)={vdd} v(xdut.xfy2_sb)=0
.ic v(xdut.xfy3_m)=0 v(xdut.xfy3_mb)={vdd} v(xdut.xfy3_s)={vdd} v(xdut.xfy3_sb)=0
.ic v(xdut.xfre_m)=0 v(xdut.xfre_mb)={vdd} v(xdut.xfre_s)=0 v(xdut.xfre_sb)={vdd}
.ic v(xdut.sr)=0 v(xdut.srb)={vdd}

* WIRING, fF
CWY_B0 y_b0 0 21.32f
CWY_B1 y_b1 0 31.93f
CWY_B2 y_b2 0 31.93f
CWY_B3 y_b3 0 25.76f
CWWS0 ws0 0 21.75f
CWWS1 ws1 0 32.44f
CWWS2 ws2 0 32.64f
CWWS3 ws3 0 32.80f
CWLOAD_B load_b 0 8.36f
CWWEN wen 0 0.55f
CWSE se 0 1.48f
CWRE re 0 13.23f
CWNBIAS nbias 0 16.27f
CWCK ck 0 8.10f
CWWLEN wlen 0 25.35f

* SELECT LINES AND WRITE PULSES
* Data, common data and unselected write lines sit at VDD.
XY0S0 vdd vdd vdd vdd y_b0 vdd y_switch
XY0S1 vdd vdd vdd vdd y_b0 vdd y_switch
XY0S2 vdd vdd vdd vdd y_b0 vdd y_switch
XY0S3 vdd vdd vdd vdd y_b0 vdd y_switch
XY1S0 vdd vdd vdd vdd y_b1 vdd y_switch
XY1S1 vdd vdd vdd vdd y_b1 vdd y_switch
XY1S2 vdd vdd vdd vdd y_b1 vdd y_switch
XY1S3 vdd vdd vdd vdd y_b1 vdd y_switch
XY2S0 vdd vdd vdd vdd y_b2 vdd y_switch
XY2S1 vdd vdd vdd vdd y_b2 vdd y_switch
XY2S2 vdd vdd vdd vdd y_b2 vdd y_switch
XY2S3 vdd vdd vdd vdd y_b2 vdd y_switch
XY3S0 vdd vdd vdd vdd y_b3 vdd y_switch
XY3S1 vdd vdd vdd vdd y_b3 vdd y_switch
XY3S2 vdd vdd vdd vdd y_b3 vdd y_switch
XY3S3 vdd vdd vdd vdd y_b3 vdd y_switch
XW0S0 vdd vdd wd0 wdb0 ws0 0 write_switch
XW0S1 vdd vdd wd1 wdb1 ws0 0 write_switch
XW0S2 vdd vdd wd2 wdb2 ws0 0 write_switch
XW0S3 vdd vdd wd3 wdb3 ws0 0 write_switch
XW1S0 vdd vdd wd0 wdb0 ws1 0 write_switch
XW1S1 vdd vdd wd1 wdb1 ws1 0 write_switch
XW1S2 vdd vdd wd2 wdb2 ws1 0 write_switch
XW1S3 vdd vdd wd3 wdb3 ws1 0 write_switch
XW2S0 vdd vdd wd0 wdb0 ws2 0 write_switch
XW2S1 vdd vdd wd1 wdb1 ws2 0 write_switch
XW2S2 vdd vdd wd2 wdb2 ws2 0 write_switch
XW2S3 vdd vdd wd3 wdb3 ws2 0 write_switch
XW3S0 vdd vdd wd0 wdb0 ws3 0 write_switch
XW3S1 vdd vdd wd1 wdb1 ws3 0 write_switch
XW3S2 vdd vdd wd2 wdb2 ws3 0 write_switch
XW3S3 vdd vdd wd3 wdb3 ws3 0 write_switch
XL0S0 vdd vdd load_b vdd dl_load
XL1S0 vdd vdd load_b vdd dl_load
XL2S0 vdd vdd load_b vdd dl_load
XL3S0 vdd vdd load_b vdd dl_load
XL0S1 vdd vdd load_b vdd dl_load
XL1S1 vdd vdd load_b vdd dl_load
XL2S1 vdd vdd load_b vdd dl_load
XL3S1 vdd vdd load_b vdd dl_load
XL0S2 vdd vdd load_b vdd dl_load
XL1S2 vdd vdd load_b vdd dl_load
XL2S2 vdd vdd load_b vdd dl_load
XL3S2 vdd vdd load_b vdd dl_load
XL0S3 vdd vdd load_b vdd dl_load
XL1S3 vdd vdd load_b vdd dl_load
XL2S3 vdd vdd load_b vdd dl_load
XL3S3 vdd vdd load_b vdd dl_load
XD0 0 wen wd0 wdb0 vdd 0 write_driver
XD1 vdd wen wd1 wdb1 vdd 0 write_driver
XD2 0 wen wd2 wdb2 vdd 0 write_driver
XD3 vdd wen wd3 wdb3 vdd 0 write_driver

* SENSE LATCHES
VCM cm 0 1.0
VDIFF diff 0 PWL(0 0.1 13n 0.1 13.05n -0.1)
ESO so_drive cm diff 0 0.5
ESOB sob_drive cm diff 0 -0.5
RSO0 so_drive so0 2k
RSOB0 sob_drive sob0 2k
XSL0 so0 sob0 se q0 qb0 vdd 0 sense_latch
CQ0 q0 0 5f
CQB0 qb0 0 5f
.ic v(q0)=0 v(qb0)={vdd}
RSO1 so_drive so1 2k
RSOB1 sob_drive sob1 2k
XSL1 so1 sob1 se q1 qb1 vdd 0 sense_latch
CQ1 q1 0 5f
CQB1 qb1 0 5f
.ic v(q1)=0 v(qb1)={vdd}
RSO2 so_drive so2 2k
RSOB2 sob_drive sob2 2k
XSL2 so2 sob2 se q2 qb2 vdd 0 sense_latch
CQ2 q2 0 5f
CQB2 qb2 0 5f
.ic v(q2)=0 v(qb2)={vdd}
RSO3 so_drive so3 2k
RSOB3 sob_drive sob3 2k
XSL3 so3 sob3 se q3 qb3 vdd 0 sense_latch
CQ3 q3 0 5f
CQB3 qb3 0 5f
.ic v(q3)=0 v(qb3)={vdd}
XOUT q0 qpin vdd 0 output_driver
CQPIN qpin 0 10f

* TAILS ON RE AND NBIAS
VE emitter 0 0.35
XSW01 emitter re tail0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XTAIL01 tail0 nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XSW02 emitter re tail0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XTAIL02 tail0 nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XSW11 emitter re tail1 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XTAIL11 tail1 nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XSW12 emitter re tail1 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XTAIL12 tail1 nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XSW21 emitter re tail2 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XTAIL21 tail2 nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XSW22 emitter re tail2 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XTAIL22 tail2 nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XSW31 emitter re tail3 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XTAIL31 tail3 nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XSW32 emitter re tail3 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XTAIL32 tail3 nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

* CK: THE DECODER'S FLOPS AND ONE AT THE FOOT OF EACH SLICE
XCKF0 0 ck ckq0 vdd 0 flop
.ic v(xckf0.m)={vdd} v(xckf0.mb)=0 v(xckf0.s)=0 v(xckf0.sb)={vdd}
XCKF1 vdd ck ckq1 vdd 0 flop
.ic v(xckf1.m)=0 v(xckf1.mb)={vdd} v(xckf1.s)={vdd} v(xckf1.sb)=0
XCKF2 0 ck ckq2 vdd 0 flop
.ic v(xckf2.m)={vdd} v(xckf2.mb)=0 v(xckf2.s)=0 v(xckf2.sb)={vdd}
XCKF3 vdd ck ckq3 vdd 0 flop
.ic v(xckf3.m)=0 v(xckf3.mb)={vdd} v(xckf3.s)={vdd} v(xckf3.sb)=0
XCKF4 0 ck ckq4 vdd 0 flop
.ic v(xckf4.m)={vdd} v(xckf4.mb)=0 v(xckf4.s)=0 v(xckf4.sb)={vdd}
XCKF5 vdd ck ckq5 vdd 0 flop
.ic v(xckf5.m)=0 v(xckf5.mb)={vdd} v(xckf5.s)={vdd} v(xckf5.sb)=0
XCKF6 0 ck ckq6 vdd 0 flop
.ic v(xckf6.m)={vdd} v(xckf6.mb)=0 v(xckf6.s)=0 v(xckf6.sb)={vdd}
XCKF7 vdd ck ckq7 vdd 0 flop
.ic v(xckf7.m)=0 v(xckf7.mb)={vdd} v(xckf7.s)={vdd} v(xckf7.sb)=0

* WLEN: ROW GATES, THE ADDRESSED ONE WITH ITS DRIVER AND ROW
XGATE0 wlen vdd vdd gate0 vdd 0 nand3
XDRIVER gate0 wl vdd 0 word_driver
RW0 wl t1 0.7366
XB1 vdd vdd t1 vdd 0 bitcell
RW1 t1 t2 1.473
XB2 vdd vdd t2 vdd 0 bitcell
RW2 t2 t3 1.473
XB3 vdd vdd t3 vdd 0 bitcell
RW3 t3 t4 1.473
XB4 vdd vdd t4 vdd 0 bitcell
RW4 t4 t5 1.473
XB5 vdd vdd t5 vdd 0 bitcell
RW5 t5 t6 1.473
XB6 vdd vdd t6 vdd 0 bitcell
RW6 t6 t7 1.473
XB7 vdd vdd t7 vdd 0 bitcell
RW7 t7 t8 1.473
XB8 vdd vdd t8 vdd 0 bitcell
RW8 t8 t9 1.473
XB9 vdd vdd t9 vdd 0 bitcell
RW9 t9 t10 1.473
XB10 vdd vdd t10 vdd 0 bitcell
RW10 t10 t11 1.473
XB11 vdd vdd t11 vdd 0 bitcell
RW11 t11 t12 1.473
XB12 vdd vdd t12 vdd 0 bitcell
RW12 t12 t13 1.473
XB13 vdd vdd t13 vdd 0 bitcell
RW13 t13 t14 1.473
XB14 vdd vdd t14 vdd 0 bitcell
RW14 t14 t15 1.473
XB15 vdd vdd t15 vdd 0 bitcell
RW15 t15 t16 1.473
XB16 vdd vdd t16 vdd 0 bitcell
.ic v(xb1.q)={vdd} v(xb1.qb)=0
.ic v(xb2.q)=0 v(xb2.qb)={vdd}
.ic v(xb3.q)={vdd} v(xb3.qb)=0
.ic v(xb4.q)=0 v(xb4.qb)={vdd}
.ic v(xb5.q)={vdd} v(xb5.qb)=0
.ic v(xb6.q)=0 v(xb6.qb)={vdd}
.ic v(xb7.q)={vdd} v(xb7.qb)=0
.ic v(xb8.q)=0 v(xb8.qb)={vdd}
.ic v(xb9.q)={vdd} v(xb9.qb)=0
.ic v(xb10.q)=0 v(xb10.qb)={vdd}
.ic v(xb11.q)={vdd} v(xb11.qb)=0
.ic v(xb12.q)=0 v(xb12.qb)={vdd}
.ic v(xb13.q)={vdd} v(xb13.qb)=0
.ic v(xb14.q)=0 v(xb14.qb)={vdd}
.ic v(xb15.q)={vdd} v(xb15.qb)=0
.ic v(xb16.q)=0 v(xb16.qb)={vdd}
XGATE1 wlen 0 0 gate1 vdd 0 nand3
XGATE2 wlen 0 0 gate2 vdd 0 nand3
XGATE3 wlen 0 0 gate3 vdd 0 nand3
XGATE4 wlen 0 0 gate4 vdd 0 nand3
XGATE5 wlen 0 0 gate5 vdd 0 nand3
XGATE6 wlen 0 0 gate6 vdd 0 nand3
XGATE7 wlen 0 0 gate7 vdd 0 nand3
XGATE8 wlen 0 0 gate8 vdd 0 nand3
XGATE9 wlen 0 0 gate9 vdd 0 nand3
XGATE10 wlen 0 0 gate10 vdd 0 nand3
XGATE11 wlen 0 0 gate11 vdd 0 nand3
XGATE12 wlen 0 0 gate12 vdd 0 nand3
XGATE13 wlen 0 0 gate13 vdd 0 nand3
XGATE14 wlen 0 0 gate14 vdd 0 nand3
XGATE15 wlen 0 0 gate15 vdd 0 nand3

* LONE DEVICES: THE nMOS OF THE DELAY STAGE'S LONG INVERTER, AND THE nMOS AND pMOS OF inv_1, |VGS| = |VDS| = VDD
VLONG vdd long_d 0
VSHORT vdd short_d 0
VPULLUP pullup_d 0 0
XLONG long_d vdd 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 mm_ok=0
XSHORT short_d vdd 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 mm_ok=0
XPULLUP pullup_d 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 mm_ok=0

.control
* FILTER TIME
tran 20p 2.4n
let top = v(vdd)[0]
let half = top / 2
set half = "$&half"
meas tran pd_rise when v(pd)=$half rise=1
meas tran pdf_rise when v(xdut.pdf)=$half rise=1
let pd_filter_ns = (pdf_rise - pd_rise) * 1e9
echo "pd_filter_ns = $&pd_filter_ns"

* PATTERN
* The short pulse's 50% width is its flat top and one ramp.
let flat = 0.7 * (pdf_rise - pd_rise) - 50e-12
set flat = "$&flat"
alterparam pd_start = 12n
alterparam pd_width = $flat
reset
tran 20p 22n
let top = v(vdd)[0]
let half = top / 2
let tenth = top / 10
let ninety = top * 0.9
set half = "$&half"
set tenth = "$&tenth"
set ninety = "$&ninety"

* WLEN AND THE FAR END OF THE WORD LINE, every active cycle
meas tran wlen_rise0 when v(wlen)=$half rise=1 td=1n
meas tran far_rise0 when v(t16)=$half rise=1 td=1n
let ck_wlen0 = wlen_rise0 - 1e-09
let wlen_far0 = far_rise0 - wlen_rise0
meas tran wlen_rise1 when v(wlen)=$half rise=1 td=6n
meas tran far_rise1 when v(t16)=$half rise=1 td=6n
let ck_wlen1 = wlen_rise1 - 6e-09
let wlen_far1 = far_rise1 - wlen_rise1
meas tran wlen_rise3 when v(wlen)=$half rise=1 td=16n
meas tran far_rise3 when v(t16)=$half rise=1 td=16n
let ck_wlen3 = wlen_rise3 - 1.6e-08
let wlen_far3 = far_rise3 - wlen_rise3

* READS: selected Y_B through 10% and RE through 90%, SE, and Q of the first latch
meas tran select0 when v(y_b1)=$tenth fall=1 td=1n
meas tran re_at0 when v(re)=$ninety rise=1 td=1n
meas tran se_rise0 when v(se)=$half rise=1 td=1n
meas tran chain_end0 when v(xdut.wld)=$half rise=1 td=1n
meas tran wlen_fall0 when v(wlen)=$half fall=1 td=3.5n
meas tran chain_fall_end0 when v(xdut.wld)=$half fall=1 td=3.5n
meas tran se_fall0 when v(se)=$half fall=1 td=6n
meas tran q_at0 when v(q0)=$half rise=1 td=1n
meas tran pin_at0 when v(qpin)=$half rise=1 td=1n
meas tran pin_low0 when v(qpin)=$tenth rise=1 td=1n
meas tran pin_high0 when v(qpin)=$ninety rise=1 td=1n
let clock_q0 = pin_at0 - 1e-09
let q_edge0 = abs(pin_high0 - pin_low0) * 1e3
let settled0 = select0
if re_at0 > settled0
  let settled0 = re_at0
end
let select_margin0 = wlen_rise0 - settled0
let se_after_wl0 = se_rise0 - far_rise0
let wlen_se0 = se_rise0 - wlen_rise0
let chain0 = chain_end0 - wlen_rise0
let chain_fall0 = chain_fall_end0 - wlen_fall0
let se_high0 = se_fall0 - se_rise0
let latch0 = q_at0 - se_rise0
meas tran select3 when v(y_b3)=$tenth fall=1 td=16n
meas tran re_at3 when v(re)=$ninety rise=1 td=16n
meas tran se_rise3 when v(se)=$half rise=1 td=16n
meas tran chain_end3 when v(xdut.wld)=$half rise=1 td=16n
meas tran wlen_fall3 when v(wlen)=$half fall=1 td=18.5n
meas tran chain_fall_end3 when v(xdut.wld)=$half fall=1 td=18.5n
meas tran se_fall3 when v(se)=$half fall=1 td=21n
meas tran q_at3 when v(q0)=$half fall=1 td=16n
meas tran pin_at3 when v(qpin)=$half fall=1 td=16n
meas tran pin_low3 when v(qpin)=$tenth fall=1 td=16n
meas tran pin_high3 when v(qpin)=$ninety fall=1 td=16n
let clock_q3 = pin_at3 - 1.6e-08
let q_edge3 = abs(pin_high3 - pin_low3) * 1e3
let settled3 = select3
if re_at3 > settled3
  let settled3 = re_at3
end
let select_margin3 = wlen_rise3 - settled3
let se_after_wl3 = se_rise3 - far_rise3
let wlen_se3 = se_rise3 - wlen_rise3
let chain3 = chain_end3 - wlen_rise3
let chain_fall3 = chain_fall_end3 - wlen_fall3
let se_high3 = se_fall3 - se_rise3
let latch3 = q_at3 - se_rise3

* WRITE: the word line at the driver against WS, LOAD_B and WE of the drivers, all falling
meas tran wl_fall1 when v(wl)=$half fall=1 td=8n
meas tran ws_fall1 when v(ws2)=$half fall=1 td=8n
meas tran load_fall1 when v(load_b)=$half fall=1 td=8n
meas tran wen_fall1 when v(wen)=$half fall=1 td=8n
let ended1 = ws_fall1
if load_fall1 > ended1
  let ended1 = load_fall1
end
if wen_fall1 > ended1
  let ended1 = wen_fall1
end
let write_end1 = wl_fall1 - ended1

* WORST OF THE CYCLES
let select_margin_ns = select_margin0 * 1e9
if select_margin3 * 1e9 < select_margin_ns
  let select_margin_ns = select_margin3 * 1e9
end
let write_end_margin_ns = write_end1 * 1e9
let se_after_wl_ns = se_after_wl0 * 1e9
if se_after_wl3 * 1e9 < se_after_wl_ns
  let se_after_wl_ns = se_after_wl3 * 1e9
end
let se_high_ns = se_high0 * 1e9
if se_high3 * 1e9 < se_high_ns
  let se_high_ns = se_high3 * 1e9
end
let latch_delay_ns = latch0 * 1e9
if latch3 * 1e9 > latch_delay_ns
  let latch_delay_ns = latch3 * 1e9
end
let ck_to_wlen_ns = ck_wlen0 * 1e9
if ck_wlen1 * 1e9 > ck_to_wlen_ns
  let ck_to_wlen_ns = ck_wlen1 * 1e9
end
if ck_wlen3 * 1e9 > ck_to_wlen_ns
  let ck_to_wlen_ns = ck_wlen3 * 1e9
end
let wlen_to_se_ns = wlen_se0 * 1e9
if wlen_se3 * 1e9 < wlen_to_se_ns
  let wlen_to_se_ns = wlen_se3 * 1e9
end
let se_chain_ns = chain0 * 1e9
if chain3 * 1e9 < se_chain_ns
  let se_chain_ns = chain3 * 1e9
end
let se_chain_fall_ns = chain_fall0 * 1e9
if chain_fall3 * 1e9 < se_chain_fall_ns
  let se_chain_fall_ns = chain_fall3 * 1e9
end
let wlen_far_ns = wlen_far0 * 1e9
if wlen_far1 * 1e9 > wlen_far_ns
  let wlen_far_ns = wlen_far1 * 1e9
end
if wlen_far3 * 1e9 > wlen_far_ns
  let wlen_far_ns = wlen_far3 * 1e9
end
let clock_to_q_ns = clock_q0 * 1e9
if clock_q3 * 1e9 > clock_to_q_ns
  let clock_to_q_ns = clock_q3 * 1e9
end
let q_edge_ps = q_edge0 * 1e9
if q_edge3 * 1e9 > q_edge_ps
  let q_edge_ps = q_edge3 * 1e9
end
let se_high_ratio = se_high_ns / latch_delay_ns
echo "select_margin_ns = $&select_margin_ns"
echo "write_end_margin_ns = $&write_end_margin_ns"
echo "se_after_wl_ns = $&se_after_wl_ns"
echo "se_high_ns = $&se_high_ns"
echo "latch_delay_ns = $&latch_delay_ns"
echo "ck_to_wlen_ns = $&ck_to_wlen_ns"
echo "wlen_to_se_ns = $&wlen_to_se_ns"
echo "se_chain_ns = $&se_chain_ns"
echo "se_chain_fall_ns = $&se_chain_fall_ns"
echo "wlen_far_ns = $&wlen_far_ns"
echo "clock_to_q_ns = $&clock_to_q_ns"
echo "q_edge_ps = $&q_edge_ps"
echo "se_high_ratio = $&se_high_ratio"

* LONE DEVICES
meas tran long_a find i(vlong) at=1n
let lone_long_ua = long_a * 1e6
echo "lone_long_ua = $&lone_long_ua"
meas tran short_a find i(vshort) at=1n
let lone_short_ua = short_a * 1e6
echo "lone_short_ua = $&lone_short_ua"
meas tran pullup_a find i(vpullup) at=1n
let lone_pullup_ua = pullup_a * 1e6
echo "lone_pullup_ua = $&lone_pullup_ua"

* SHORT PD PULSE: PDF must stay under 10% and NBIAS within 10% of its level before the pulse
meas tran pdf_peak max v(xdut.pdf) from=12n to=15n
meas tran nbias_before avg v(nbias) from=11.5n to=12n
meas tran nbias_low min v(nbias) from=12n to=15n
let pd_short_errors = 0
if pdf_peak > top * 0.1
  let pd_short_errors = 1
end
if nbias_low < nbias_before * 0.9
  let pd_short_errors = 1
end
let pd_short_pdf_mv = pdf_peak * 1e3
let pd_short_nbias_mv = (nbias_before - nbias_low) * 1e3
echo "pd_short_errors = $&pd_short_errors"
echo "pd_short_pdf_mv = $&pd_short_pdf_mv"
echo "pd_short_nbias_mv = $&pd_short_nbias_mv"

let far = v(t16)
set wr_singlescale
set wr_vecnames
wrdata control_lines.txt v(vdd) v(clk) v(ck) v(wlen) v(wl) far v(gate1) v(y_b0) v(y_b1) v(y_b2) v(y_b3) v(ws0) v(ws1) v(ws2) v(ws3) v(load_b) v(wen) v(re) v(se) v(q0) v(pd) v(xdut.pdf) v(nbias)
.endc
.end
