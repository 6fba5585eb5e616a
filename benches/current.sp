Supply current of one column slice over a read cycle at 200 MHz
* Typed out by benches/slice_benches.py.
* The cells start written (Q low in every cell of row 0, alternating elsewhere). The cycle
* starts at 0: RE turns the tail on at 0.1 ns, word line 0 rises at 0.2 ns, SE fires at
* 1.0 ns, and the word line falls at the falling clock edge (2.5 ns), RE and SE 0.1 ns
* later. VSLICE feeds the measured slice alone; the bias and the three other tails on its
* NBIAS line have their own supply.

VDD vdd 0 {vdd}
VSLICE vdd vdd_slice 0
VLOAD load_b 0 0
VPD pd 0 0
VRE re 0 PWL(0 0 0.1n 0 0.15n {vdd} 2.6n {vdd} 2.65n 0)
VWL0 wl0 0 PWL(0 0 0.2n 0 0.25n {vdd} 2.5n {vdd} 2.55n 0)
VWL wl 0 0
VSE se 0 PWL(0 0 1.0n 0 1.05n {vdd} 2.6n {vdd} 2.65n 0)
VD d 0 0
VCK ck 0 0
VWE we 0 0
XBIAS pd nbias 0 vdd 0 sense_bias
XDUT wl0 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 load_b 0 vdd vdd vdd 0 0 0 0 cd cdb so sob re nbias 0 d we se ck q vdd_slice 0 column_slice
CQ q 0 10f

* THREE MORE TAILS ON THE BIAS LINE, their bases at the read level
VCM cm 0 {vdd-0.07}
XS1 cm cm so1 sob1 re nbias 0 vdd 0 hbt_sense
XS2 cm cm so2 sob2 re nbias 0 vdd 0 hbt_sense
XS3 cm cm so3 sob3 re nbias 0 vdd 0 hbt_sense

.ic v(xdut.xflop.m)={vdd} v(xdut.xflop.mb)=0 v(xdut.xflop.s)=0 v(xdut.xflop.sb)={vdd}
.ic v(xdut.xb0_0.q)=0 v(xdut.xb0_0.qb)={vdd}
.ic v(xdut.xb0_1.q)=0 v(xdut.xb0_1.qb)={vdd}
.ic v(xdut.xb0_2.q)=0 v(xdut.xb0_2.qb)={vdd}
.ic v(xdut.xb0_3.q)=0 v(xdut.xb0_3.qb)={vdd}
.ic v(xdut.xb1_0.q)={vdd} v(xdut.xb1_0.qb)=0
.ic v(xdut.xb1_1.q)=0 v(xdut.xb1_1.qb)={vdd}
.ic v(xdut.xb1_2.q)={vdd} v(xdut.xb1_2.qb)=0
.ic v(xdut.xb1_3.q)=0 v(xdut.xb1_3.qb)={vdd}
.ic v(xdut.xb2_0.q)=0 v(xdut.xb2_0.qb)={vdd}
.ic v(xdut.xb2_1.q)={vdd} v(xdut.xb2_1.qb)=0
.ic v(xdut.xb2_2.q)=0 v(xdut.xb2_2.qb)={vdd}
.ic v(xdut.xb2_3.q)={vdd} v(xdut.xb2_3.qb)=0
.ic v(xdut.xb3_0.q)={vdd} v(xdut.xb3_0.qb)=0
.ic v(xdut.xb3_1.q)=0 v(xdut.xb3_1.qb)={vdd}
.ic v(xdut.xb3_2.q)={vdd} v(xdut.xb3_2.qb)=0
.ic v(xdut.xb3_3.q)=0 v(xdut.xb3_3.qb)={vdd}
.ic v(xdut.xb4_0.q)=0 v(xdut.xb4_0.qb)={vdd}
.ic v(xdut.xb4_1.q)={vdd} v(xdut.xb4_1.qb)=0
.ic v(xdut.xb4_2.q)=0 v(xdut.xb4_2.qb)={vdd}
.ic v(xdut.xb4_3.q)={vdd} v(xdut.xb4_3.qb)=0
.ic v(xdut.xb5_0.q)={vdd} v(xdut.xb5_0.qb)=0
.ic v(xdut.xb5_1.q)=0 v(xdut.xb5_1.qb)={vdd}
.ic v(xdut.xb5_2.q)={vdd} v(xdut.xb5_2.qb)=0
.ic v(xdut.xb5_3.q)=0 v(xdut.xb5_3.qb)={vdd}
.ic v(xdut.xb6_0.q)=0 v(xdut.xb6_0.qb)={vdd}
.ic v(xdut.xb6_1.q)={vdd} v(xdut.xb6_1.qb)=0
.ic v(xdut.xb6_2.q)=0 v(xdut.xb6_2.qb)={vdd}
.ic v(xdut.xb6_3.q)={vdd} v(xdut.xb6_3.qb)=0
.ic v(xdut.xb7_0.q)={vdd} v(xdut.xb7_0.qb)=0
.ic v(xdut.xb7_1.q)=0 v(xdut.xb7_1.qb)={vdd}
.ic v(xdut.xb7_2.q)={vdd} v(xdut.xb7_2.qb)=0
.ic v(xdut.xb7_3.q)=0 v(xdut.xb7_3.qb)={vdd}
.ic v(xdut.xb8_0.q)=0 v(xdut.xb8_0.qb)={vdd}
.ic v(xdut.xb8_1.q)={vdd} v(xdut.xb8_1.qb)=0
.ic v(xdut.xb8_2.q)=0 v(xdut.xb8_2.qb)={vdd}
.ic v(xdut.xb8_3.q)={vdd} v(xdut.xb8_3.qb)=0
.ic v(xdut.xb9_0.q)={vdd} v(xdut.xb9_0.qb)=0
.ic v(xdut.xb9_1.q)=0 v(xdut.xb9_1.qb)={vdd}
.ic v(xdut.xb9_2.q)={vdd} v(xdut.xb9_2.qb)=0
.ic v(xdut.xb9_3.q)=0 v(xdut.xb9_3.qb)={vdd}
.ic v(xdut.xb10_0.q)=0 v(xdut.xb10_0.qb)={vdd}
.ic v(xdut.xb10_1.q)={vdd} v(xdut.xb10_1.qb)=0
.ic v(xdut.xb10_2.q)=0 v(xdut.xb10_2.qb)={vdd}
.ic v(xdut.xb10_3.q)={vdd} v(xdut.xb10_3.qb)=0
.ic v(xdut.xb11_0.q)={vdd} v(xdut.xb11_0.qb)=0
.ic v(xdut.xb11_1.q)=0 v(xdut.xb11_1.qb)={vdd}
.ic v(xdut.xb11_2.q)={vdd} v(xdut.xb11_2.qb)=0
.ic v(xdut.xb11_3.q)=0 v(xdut.xb11_3.qb)={vdd}
.ic v(xdut.xb12_0.q)=0 v(xdut.xb12_0.qb)={vdd}
.ic v(xdut.xb12_1.q)={vdd} v(xdut.xb12_1.qb)=0
.ic v(xdut.xb12_2.q)=0 v(xdut.xb12_2.qb)={vdd}
.ic v(xdut.xb12_3.q)={vdd} v(xdut.xb12_3.qb)=0
.ic v(xdut.xb13_0.q)={vdd} v(xdut.xb13_0.qb)=0
.ic v(xdut.xb13_1.q)=0 v(xdut.xb13_1.qb)={vdd}
.ic v(xdut.xb13_2.q)={vdd} v(xdut.xb13_2.qb)=0
.ic v(xdut.xb13_3.q)=0 v(xdut.xb13_3.qb)={vdd}
.ic v(xdut.xb14_0.q)=0 v(xdut.xb14_0.qb)={vdd}
.ic v(xdut.xb14_1.q)={vdd} v(xdut.xb14_1.qb)=0
.ic v(xdut.xb14_2.q)=0 v(xdut.xb14_2.qb)={vdd}
.ic v(xdut.xb14_3.q)={vdd} v(xdut.xb14_3.qb)=0
.ic v(xdut.xb15_0.q)={vdd} v(xdut.xb15_0.qb)=0
.ic v(xdut.xb15_1.q)=0 v(xdut.xb15_1.qb)={vdd}
.ic v(xdut.xb15_2.q)={vdd} v(xdut.xb15_2.qb)=0
.ic v(xdut.xb15_3.q)=0 v(xdut.xb15_3.qb)={vdd}
.ic v(dl0)={vdd-0.1} v(dlb0)={vdd-0.1}
.ic v(dl1)={vdd-0.1} v(dlb1)={vdd-0.1}
.ic v(dl2)={vdd-0.1} v(dlb2)={vdd-0.1}
.ic v(dl3)={vdd-0.1} v(dlb3)={vdd-0.1}
.ic v(cd)={vdd-0.07} v(cdb)={vdd-0.07} v(so)={vdd-0.2} v(sob)={vdd-0.2}

.control
tran 10p 5n
let slice_ua = i(vslice) * 1e6
meas tran average_ua avg slice_ua from=0 to=5n
let slice_supply_ma = average_ua / 1e3
echo "slice_supply_ma = $&slice_supply_ma"
meas tran read_ua avg slice_ua from=1.5n to=2.4n
meas tran idle_ua avg slice_ua from=4n to=5n
.endc
.end
