Offset of the read path: column slice with equal read currents and a steered null
* Typed out by benches/slice_benches.py.
* Column 0 is selected and no word line is high. A read stack at the data lines' level sets
* the read current, which BDL and BDLB draw from both data lines of the column. Current
* steered from DLB0 to DL0 then nulls SO - SOB. Half the CD differential at equal currents
* is the midpoint of a read of 0 and a read of 1 (design review P2), so the offset is the
* null less that half.

VDD vdd 0 {vdd}
VLOAD load_b 0 0
VRE re 0 {vdd}
VPD pd 0 0
VWL wl 0 0
VD d 0 0
VCK ck 0 0
VWE we 0 0
VSE se 0 0
XBIAS pd nbias 0 vdd 0 sense_bias
XDUT wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 load_b 0 vdd vdd vdd 0 0 0 0 cd cdb so sob re nbias 0 d we se ck q vdd 0 column_slice

* THREE MORE TAILS ON THE BIAS LINE, their bases at the read level
VCM cm 0 {vdd-0.07}
XS1 cm cm so1 sob1 re nbias 0 vdd 0 hbt_sense
XS2 cm cm so2 sob2 re nbias 0 vdd 0 hbt_sense
XS3 cm cm so3 sob3 re nbias 0 vdd 0 hbt_sense

* READ CURRENT AND ITS STEERING
* One DC sweep of VSTEP walks through every case, so each point starts from the one before:
* steps 0 to 40 move 1.25 uA steps from DLB0 to DL0 around equal currents (step 20),
* step 41 reads from DL0 alone and step 42 from DLB0 alone.
* The read current comes from the cell's read stack, its access and pull-down devices at the
* bitcell's sizes with both gates high, because a whole cell with its word line high can
* settle at its metastable point in an operating point.
VREFBL refbl_s 0 {vdd-0.1}
VREF refbl_s refbl 0
XACCESS refbl vdd refq 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPULLDOWN refq vdd 0 0 sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
VSTEP step 0 0
BDL dl0 0 I = i(vref) * (v(step) > 41.5 ? 0 : 1) - (v(step) < 40.5 ? (v(step) - 20) * 1.25u : 0)
BDLB dlb0 0 I = i(vref) * ((v(step) > 40.5 && v(step) < 41.5) ? 0 : 1)
+ + (v(step) < 40.5 ? (v(step) - 20) * 1.25u : 0)

* LONE TAIL DEVICE, one finger of the mirror with its gate on NBIAS, in saturation
BLONEG lone_g 0 V = v(nbias)
VLONED lone_d 0 0.2
XLONE lone_d lone_g 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

.nodeset v(xdut.xflop.m)={vdd} v(xdut.xflop.mb)=0 v(xdut.xflop.s)=0 v(xdut.xflop.sb)={vdd}
.nodeset v(xdut.xb0_0.q)=0 v(xdut.xb0_0.qb)={vdd}
.nodeset v(xdut.xb0_1.q)=0 v(xdut.xb0_1.qb)={vdd}
.nodeset v(xdut.xb0_2.q)=0 v(xdut.xb0_2.qb)={vdd}
.nodeset v(xdut.xb0_3.q)=0 v(xdut.xb0_3.qb)={vdd}
.nodeset v(xdut.xb1_0.q)=0 v(xdut.xb1_0.qb)={vdd}
.nodeset v(xdut.xb1_1.q)=0 v(xdut.xb1_1.qb)={vdd}
.nodeset v(xdut.xb1_2.q)=0 v(xdut.xb1_2.qb)={vdd}
.nodeset v(xdut.xb1_3.q)=0 v(xdut.xb1_3.qb)={vdd}
.nodeset v(xdut.xb2_0.q)=0 v(xdut.xb2_0.qb)={vdd}
.nodeset v(xdut.xb2_1.q)=0 v(xdut.xb2_1.qb)={vdd}
.nodeset v(xdut.xb2_2.q)=0 v(xdut.xb2_2.qb)={vdd}
.nodeset v(xdut.xb2_3.q)=0 v(xdut.xb2_3.qb)={vdd}
.nodeset v(xdut.xb3_0.q)=0 v(xdut.xb3_0.qb)={vdd}
.nodeset v(xdut.xb3_1.q)=0 v(xdut.xb3_1.qb)={vdd}
.nodeset v(xdut.xb3_2.q)=0 v(xdut.xb3_2.qb)={vdd}
.nodeset v(xdut.xb3_3.q)=0 v(xdut.xb3_3.qb)={vdd}
.nodeset v(xdut.xb4_0.q)=0 v(xdut.xb4_0.qb)={vdd}
.nodeset v(xdut.xb4_1.q)=0 v(xdut.xb4_1.qb)={vdd}
.nodeset v(xdut.xb4_2.q)=0 v(xdut.xb4_2.qb)={vdd}
.nodeset v(xdut.xb4_3.q)=0 v(xdut.xb4_3.qb)={vdd}
.nodeset v(xdut.xb5_0.q)=0 v(xdut.xb5_0.qb)={vdd}
.nodeset v(xdut.xb5_1.q)=0 v(xdut.xb5_1.qb)={vdd}
.nodeset v(xdut.xb5_2.q)=0 v(xdut.xb5_2.qb)={vdd}
.nodeset v(xdut.xb5_3.q)=0 v(xdut.xb5_3.qb)={vdd}
.nodeset v(xdut.xb6_0.q)=0 v(xdut.xb6_0.qb)={vdd}
.nodeset v(xdut.xb6_1.q)=0 v(xdut.xb6_1.qb)={vdd}
.nodeset v(xdut.xb6_2.q)=0 v(xdut.xb6_2.qb)={vdd}
.nodeset v(xdut.xb6_3.q)=0 v(xdut.xb6_3.qb)={vdd}
.nodeset v(xdut.xb7_0.q)=0 v(xdut.xb7_0.qb)={vdd}
.nodeset v(xdut.xb7_1.q)=0 v(xdut.xb7_1.qb)={vdd}
.nodeset v(xdut.xb7_2.q)=0 v(xdut.xb7_2.qb)={vdd}
.nodeset v(xdut.xb7_3.q)=0 v(xdut.xb7_3.qb)={vdd}
.nodeset v(xdut.xb8_0.q)=0 v(xdut.xb8_0.qb)={vdd}
.nodeset v(xdut.xb8_1.q)=0 v(xdut.xb8_1.qb)={vdd}
.nodeset v(xdut.xb8_2.q)=0 v(xdut.xb8_2.qb)={vdd}
.nodeset v(xdut.xb8_3.q)=0 v(xdut.xb8_3.qb)={vdd}
.nodeset v(xdut.xb9_0.q)=0 v(xdut.xb9_0.qb)={vdd}
.nodeset v(xdut.xb9_1.q)=0 v(xdut.xb9_1.qb)={vdd}
.nodeset v(xdut.xb9_2.q)=0 v(xdut.xb9_2.qb)={vdd}
.nodeset v(xdut.xb9_3.q)=0 v(xdut.xb9_3.qb)={vdd}
.nodeset v(xdut.xb10_0.q)=0 v(xdut.xb10_0.qb)={vdd}
.nodeset v(xdut.xb10_1.q)=0 v(xdut.xb10_1.qb)={vdd}
.nodeset v(xdut.xb10_2.q)=0 v(xdut.xb10_2.qb)={vdd}
.nodeset v(xdut.xb10_3.q)=0 v(xdut.xb10_3.qb)={vdd}
.nodeset v(xdut.xb11_0.q)=0 v(xdut.xb11_0.qb)={vdd}
.nodeset v(xdut.xb11_1.q)=0 v(xdut.xb11_1.qb)={vdd}
.nodeset v(xdut.xb11_2.q)=0 v(xdut.xb11_2.qb)={vdd}
.nodeset v(xdut.xb11_3.q)=0 v(xdut.xb11_3.qb)={vdd}
.nodeset v(xdut.xb12_0.q)=0 v(xdut.xb12_0.qb)={vdd}
.nodeset v(xdut.xb12_1.q)=0 v(xdut.xb12_1.qb)={vdd}
.nodeset v(xdut.xb12_2.q)=0 v(xdut.xb12_2.qb)={vdd}
.nodeset v(xdut.xb12_3.q)=0 v(xdut.xb12_3.qb)={vdd}
.nodeset v(xdut.xb13_0.q)=0 v(xdut.xb13_0.qb)={vdd}
.nodeset v(xdut.xb13_1.q)=0 v(xdut.xb13_1.qb)={vdd}
.nodeset v(xdut.xb13_2.q)=0 v(xdut.xb13_2.qb)={vdd}
.nodeset v(xdut.xb13_3.q)=0 v(xdut.xb13_3.qb)={vdd}
.nodeset v(xdut.xb14_0.q)=0 v(xdut.xb14_0.qb)={vdd}
.nodeset v(xdut.xb14_1.q)=0 v(xdut.xb14_1.qb)={vdd}
.nodeset v(xdut.xb14_2.q)=0 v(xdut.xb14_2.qb)={vdd}
.nodeset v(xdut.xb14_3.q)=0 v(xdut.xb14_3.qb)={vdd}
.nodeset v(xdut.xb15_0.q)=0 v(xdut.xb15_0.qb)={vdd}
.nodeset v(xdut.xb15_1.q)=0 v(xdut.xb15_1.qb)={vdd}
.nodeset v(xdut.xb15_2.q)=0 v(xdut.xb15_2.qb)={vdd}
.nodeset v(xdut.xb15_3.q)=0 v(xdut.xb15_3.qb)={vdd}
.nodeset v(dl0)={vdd-0.1} v(dlb0)={vdd-0.1}
.nodeset v(dl1)={vdd-0.1} v(dlb1)={vdd-0.1}
.nodeset v(dl2)={vdd-0.1} v(dlb2)={vdd-0.1}
.nodeset v(dl3)={vdd-0.1} v(dlb3)={vdd-0.1}
.nodeset v(cd)={vdd-0.07} v(cdb)={vdd-0.07} v(so)={vdd-0.2} v(sob)={vdd-0.2}

.control
save all @n.xlone.nsg13_lv_nmos[vdss]
dc vstep 0 42 1
let cd_diff_mv = (v(cd) - v(cdb)) * 1e3
let so_diff = v(so) - v(sob)

* NULL, where SO - SOB is linear over each 2 mV step of CD - CDB
meas dc cd_equal_mv find cd_diff_mv at=20
meas dc cd_null_mv find cd_diff_mv when so_diff=0 from=0 to=40
let cd_offset_mv = cd_null_mv - cd_equal_mv / 2
echo "cd_offset_mv = $&cd_offset_mv"

* SECOND METHOD: the null less the midpoint of a read on each line
meas dc read_dl_mv find cd_diff_mv at=41
meas dc read_dlb_mv find cd_diff_mv at=42
let midpoint_mv = (read_dl_mv + read_dlb_mv) / 2
let cd_offset_mid_mv = cd_null_mv - midpoint_mv
echo "cd_offset_mid_mv = $&cd_offset_mid_mv"

* CD LEVEL AND TAIL HEADROOM AT EQUAL CURRENTS (design review T6)
meas dc cd_level_v find v(cd) at=20
let headroom = v(xdut.xsense.t) - @n.xlone.nsg13_lv_nmos[vdss]
meas dc tail_headroom find headroom at=20
let tail_headroom_mv = tail_headroom * 1e3
echo "tail_headroom_mv = $&tail_headroom_mv"
.endc
.end
