Word line of one row, from WLEN through the row gate and the word driver to the far bitcell
* Typed out by benches/row_benches.py.
* WLEN comes from one of our inverters, and the row gate's two predecoded inputs are high, so
* that the word driver sees the row gate's own edge. The word line runs over 16 extracted
* bitcells on a ladder of 1.473 ohm a cell from our extractor, tapped at each cell's middle.

VDD vdd 0 {vdd}
VIN in 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 2.5n 0 2.55n {vdd})
XWLEN in wlen vdd 0 inv_2
XGATE vdd vdd wlen gate vdd 0 nand3
XDRIVER gate wl vdd 0 word_driver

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

* THE LOAD ALONE, for its capacitance
VLOAD cload 0 DC {vdd} AC 1
RcW0 cload ct1 0.7366
XcB1 vdd vdd ct1 vdd 0 bitcell
RcW1 ct1 ct2 1.473
XcB2 vdd vdd ct2 vdd 0 bitcell
RcW2 ct2 ct3 1.473
XcB3 vdd vdd ct3 vdd 0 bitcell
RcW3 ct3 ct4 1.473
XcB4 vdd vdd ct4 vdd 0 bitcell
RcW4 ct4 ct5 1.473
XcB5 vdd vdd ct5 vdd 0 bitcell
RcW5 ct5 ct6 1.473
XcB6 vdd vdd ct6 vdd 0 bitcell
RcW6 ct6 ct7 1.473
XcB7 vdd vdd ct7 vdd 0 bitcell
RcW7 ct7 ct8 1.473
XcB8 vdd vdd ct8 vdd 0 bitcell
RcW8 ct8 ct9 1.473
XcB9 vdd vdd ct9 vdd 0 bitcell
RcW9 ct9 ct10 1.473
XcB10 vdd vdd ct10 vdd 0 bitcell
RcW10 ct10 ct11 1.473
XcB11 vdd vdd ct11 vdd 0 bitcell
RcW11 ct11 ct12 1.473
XcB12 vdd vdd ct12 vdd 0 bitcell
RcW12 ct12 ct13 1.473
XcB13 vdd vdd ct13 vdd 0 bitcell
RcW13 ct13 ct14 1.473
XcB14 vdd vdd ct14 vdd 0 bitcell
RcW14 ct14 ct15 1.473
XcB15 vdd vdd ct15 vdd 0 bitcell
RcW15 ct15 ct16 1.473
XcB16 vdd vdd ct16 vdd 0 bitcell

* THE LAST STAGE'S PULL-UP, its fingers alone at VGS = VDS = -VDD
VLONE lone_d 0 0
XLONE1 lone_d 0 vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1 mm_ok=0
XLONE2 lone_d 0 vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1 mm_ok=0
XLONE3 lone_d 0 vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1 mm_ok=0
XLONE4 lone_d 0 vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1 mm_ok=0
XLONE5 lone_d 0 vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1 mm_ok=0
XLONE6 lone_d 0 vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1 mm_ok=0
XLONE7 lone_d 0 vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1 mm_ok=0

.control
tran 0.5p 4n
meas tran wlen_at when v(wlen)={vdd/2} rise=1
meas tran near_at when v(wl)={vdd/2} rise=1
meas tran far_at when v(t16)={vdd/2} rise=1
meas tran far_10 when v(t16)={0.1*vdd} rise=1
meas tran far_90 when v(t16)={0.9*vdd} rise=1
meas tran wlen_fall when v(wlen)={vdd/2} fall=1
meas tran far_fall when v(t16)={vdd/2} fall=1
let delay_ps = (far_at - wlen_at) * 1e12
let rise_ps = (far_90 - far_10) * 1e12
let lag_ps = (far_at - near_at) * 1e12
let off_ps = (far_fall - wlen_fall) * 1e12
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "lag_ps = $&lag_ps"
echo "off_ps = $&off_ps"

op
let pullup_ua = i(vlone) * 1e6
echo "pullup_ua = $&pullup_ua"
ac lin 1 1g 1g
let load_ff = -imag(i(vload)) / (2 * pi * 1e9) * 1e15
echo "load_ff = $&load_ff"
.endc
.end
