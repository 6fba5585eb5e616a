Read step on the common data line: a read from rest and a read of opposite data, column slice
* Typed out by benches/slice_benches.py.
* Column 0 is selected and the tail is on. Row 0 holds 0 and row 15 holds 1 in every column.
* Word line 0 rises at 1 ns, from rest. At 4 ns it falls as word line 15 rises: the read of
* opposite data of the Hitachi paper (A 7 ns/350 mW 16Kb Hi-BiCMOS Static RAM, section 3,
* Fig. 4). Each delay runs from the rising word line at 50% to a CD differential of
* 5 mV of the new data, the signal that the paper's sense amplifier detects.
* The word lines switch in 10 ps, so that the delay is the CD network's and not the edge's.
* The post step feeds the CD model with R1, R2, R3 and I of the loads bench's read network,
* the device capacitances of lone kit devices, and our extractor's wire capacitances.

VDD vdd 0 {vdd}
VLOAD load_b 0 0
VRE re 0 {vdd}
VPD pd 0 0
VD d 0 0
VCK ck 0 0
VWE we 0 0
VSE se 0 0
VWL wl 0 0
VWL0 wl0 0 PWL(0 0 1n 0 1.01n {vdd} 4n {vdd} 4.01n 0)
VWL15 wl15 0 PWL(0 0 4n 0 4.01n {vdd})
XBIAS pd nbias 0 vdd 0 sense_bias
XDUT wl0 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl15 dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 load_b 0 vdd vdd vdd 0 0 0 0 cd cdb so sob re nbias 0 d we se ck q vdd 0 column_slice

* THREE MORE TAILS ON THE BIAS LINE, their bases at the read level
VCM cm 0 {vdd-0.07}
XS1 cm cm so1 sob1 re nbias 0 vdd 0 hbt_sense
XS2 cm cm so2 sob2 re nbias 0 vdd 0 hbt_sense
XS3 cm cm so3 sob3 re nbias 0 vdd 0 hbt_sense

* READ NETWORK OF THE LOADS BENCH
VWLr_ r_wl 0 {vdd}
VYBr_ r_y_b 0 0
VWSr_ r_ws 0 0
VWDr_ r_wd 0 {vdd}
VCELLr_ r_dl r_bl 0
VCELLBr_ r_dlb r_blb 0
VYSr_ r_cd r_cd_y 0
VYSBr_ r_cdb r_cdb_y 0
XCr_ r_bl r_blb r_wl vdd 0 bitcell
XDLr_ r_dl r_dlb load_b vdd dl_load
XYr_ r_dl r_dlb r_cd_y r_cdb_y r_y_b vdd y_switch
XWr_ r_dl r_dlb r_wd r_wd r_ws 0 write_switch
XCDr_ r_cd r_cdb vdd 0 cd_load
.nodeset v(xcr_.q)=0 v(xcr_.qb)={vdd}
.ic v(xcr_.q)=0 v(xcr_.qb)={vdd}

* DEVICE CAPACITANCES
VCDL c_dl 0 DC {vdd-0.1} AC 1
VCCD c_cd 0 DC {vdd-0.07} AC 1
VCDLEVEL c_dl_level 0 {vdd-0.1}
VCCDLEVEL c_cd_level 0 {vdd-0.07}
VCQ c_q 0 0.13
VCSO c_so 0 {vdd-0.2}
* on DL0: the read cell's access device, the others off, the loads and their dummies, the Y
* switch on and the write switch off
XDACCESSON1 c_dl vdd c_q 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS1 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS2 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS3 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS4 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS5 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS6 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS7 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS8 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS9 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS10 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS11 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS12 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS13 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS14 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDACCESS15 c_dl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDLOAD1 c_dl 0 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XDLOAD2 c_dl 0 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XDDUMMY1 c_dl vdd vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XDDUMMY2 c_dl vdd vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XDY1 c_dl 0 c_cd_level vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m=1
XDWRITE1 c_dl 0 vdd 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* on CD: the selected Y switch and three off, the loads and their dummies, and the bases
XCYON1 c_cd 0 c_dl_level vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m=1
XCY1 c_cd vdd c_dl_level vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m=1
XCY2 c_cd vdd c_dl_level vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m=1
XCY3 c_cd vdd c_dl_level vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m=1
XCLOAD1 c_cd 0 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XCLOAD2 c_cd 0 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XCDUMMY1 c_cd vdd vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XCDUMMY2 c_cd vdd vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
* the bases, on their own AC sources; the emitters sit on an AC ground fed by a round share
* of the tail, 190 uA over the units
VCHELD c_held 0 DC {vdd-0.07} AC 1
IHBT c_e 0 23.75u
CHBT c_e 0 1n
VCFOLLOW c_follow 0 DC {vdd-0.07} AC 1
VCFOLLOWC c_follow c_colf 0.13
IHBTF c_ef 0 23.75u
CHBTF c_ef 0 1n
XQHELD1 c_so c_held c_e 0 npn13G2 Nx=1
XQHELD2 c_so c_held c_e 0 npn13G2 Nx=1
XQHELD3 c_so c_held c_e 0 npn13G2 Nx=1
XQHELD4 c_so c_held c_e 0 npn13G2 Nx=1
XQFOLLOW1 c_colf c_follow c_ef 0 npn13G2 Nx=1
XQFOLLOW2 c_colf c_follow c_ef 0 npn13G2 Nx=1
XQFOLLOW3 c_colf c_follow c_ef 0 npn13G2 Nx=1
XQFOLLOW4 c_colf c_follow c_ef 0 npn13G2 Nx=1

.nodeset v(xdut.xflop.m)={vdd} v(xdut.xflop.mb)=0 v(xdut.xflop.s)=0 v(xdut.xflop.sb)={vdd}
.nodeset v(xdut.xb0_0.q)=0 v(xdut.xb0_0.qb)={vdd}
.nodeset v(xdut.xb0_1.q)=0 v(xdut.xb0_1.qb)={vdd}
.nodeset v(xdut.xb0_2.q)=0 v(xdut.xb0_2.qb)={vdd}
.nodeset v(xdut.xb0_3.q)=0 v(xdut.xb0_3.qb)={vdd}
.nodeset v(xdut.xb1_0.q)={vdd} v(xdut.xb1_0.qb)=0
.nodeset v(xdut.xb1_1.q)=0 v(xdut.xb1_1.qb)={vdd}
.nodeset v(xdut.xb1_2.q)={vdd} v(xdut.xb1_2.qb)=0
.nodeset v(xdut.xb1_3.q)=0 v(xdut.xb1_3.qb)={vdd}
.nodeset v(xdut.xb2_0.q)=0 v(xdut.xb2_0.qb)={vdd}
.nodeset v(xdut.xb2_1.q)={vdd} v(xdut.xb2_1.qb)=0
.nodeset v(xdut.xb2_2.q)=0 v(xdut.xb2_2.qb)={vdd}
.nodeset v(xdut.xb2_3.q)={vdd} v(xdut.xb2_3.qb)=0
.nodeset v(xdut.xb3_0.q)={vdd} v(xdut.xb3_0.qb)=0
.nodeset v(xdut.xb3_1.q)=0 v(xdut.xb3_1.qb)={vdd}
.nodeset v(xdut.xb3_2.q)={vdd} v(xdut.xb3_2.qb)=0
.nodeset v(xdut.xb3_3.q)=0 v(xdut.xb3_3.qb)={vdd}
.nodeset v(xdut.xb4_0.q)=0 v(xdut.xb4_0.qb)={vdd}
.nodeset v(xdut.xb4_1.q)={vdd} v(xdut.xb4_1.qb)=0
.nodeset v(xdut.xb4_2.q)=0 v(xdut.xb4_2.qb)={vdd}
.nodeset v(xdut.xb4_3.q)={vdd} v(xdut.xb4_3.qb)=0
.nodeset v(xdut.xb5_0.q)={vdd} v(xdut.xb5_0.qb)=0
.nodeset v(xdut.xb5_1.q)=0 v(xdut.xb5_1.qb)={vdd}
.nodeset v(xdut.xb5_2.q)={vdd} v(xdut.xb5_2.qb)=0
.nodeset v(xdut.xb5_3.q)=0 v(xdut.xb5_3.qb)={vdd}
.nodeset v(xdut.xb6_0.q)=0 v(xdut.xb6_0.qb)={vdd}
.nodeset v(xdut.xb6_1.q)={vdd} v(xdut.xb6_1.qb)=0
.nodeset v(xdut.xb6_2.q)=0 v(xdut.xb6_2.qb)={vdd}
.nodeset v(xdut.xb6_3.q)={vdd} v(xdut.xb6_3.qb)=0
.nodeset v(xdut.xb7_0.q)={vdd} v(xdut.xb7_0.qb)=0
.nodeset v(xdut.xb7_1.q)=0 v(xdut.xb7_1.qb)={vdd}
.nodeset v(xdut.xb7_2.q)={vdd} v(xdut.xb7_2.qb)=0
.nodeset v(xdut.xb7_3.q)=0 v(xdut.xb7_3.qb)={vdd}
.nodeset v(xdut.xb8_0.q)=0 v(xdut.xb8_0.qb)={vdd}
.nodeset v(xdut.xb8_1.q)={vdd} v(xdut.xb8_1.qb)=0
.nodeset v(xdut.xb8_2.q)=0 v(xdut.xb8_2.qb)={vdd}
.nodeset v(xdut.xb8_3.q)={vdd} v(xdut.xb8_3.qb)=0
.nodeset v(xdut.xb9_0.q)={vdd} v(xdut.xb9_0.qb)=0
.nodeset v(xdut.xb9_1.q)=0 v(xdut.xb9_1.qb)={vdd}
.nodeset v(xdut.xb9_2.q)={vdd} v(xdut.xb9_2.qb)=0
.nodeset v(xdut.xb9_3.q)=0 v(xdut.xb9_3.qb)={vdd}
.nodeset v(xdut.xb10_0.q)=0 v(xdut.xb10_0.qb)={vdd}
.nodeset v(xdut.xb10_1.q)={vdd} v(xdut.xb10_1.qb)=0
.nodeset v(xdut.xb10_2.q)=0 v(xdut.xb10_2.qb)={vdd}
.nodeset v(xdut.xb10_3.q)={vdd} v(xdut.xb10_3.qb)=0
.nodeset v(xdut.xb11_0.q)={vdd} v(xdut.xb11_0.qb)=0
.nodeset v(xdut.xb11_1.q)=0 v(xdut.xb11_1.qb)={vdd}
.nodeset v(xdut.xb11_2.q)={vdd} v(xdut.xb11_2.qb)=0
.nodeset v(xdut.xb11_3.q)=0 v(xdut.xb11_3.qb)={vdd}
.nodeset v(xdut.xb12_0.q)=0 v(xdut.xb12_0.qb)={vdd}
.nodeset v(xdut.xb12_1.q)={vdd} v(xdut.xb12_1.qb)=0
.nodeset v(xdut.xb12_2.q)=0 v(xdut.xb12_2.qb)={vdd}
.nodeset v(xdut.xb12_3.q)={vdd} v(xdut.xb12_3.qb)=0
.nodeset v(xdut.xb13_0.q)={vdd} v(xdut.xb13_0.qb)=0
.nodeset v(xdut.xb13_1.q)=0 v(xdut.xb13_1.qb)={vdd}
.nodeset v(xdut.xb13_2.q)={vdd} v(xdut.xb13_2.qb)=0
.nodeset v(xdut.xb13_3.q)=0 v(xdut.xb13_3.qb)={vdd}
.nodeset v(xdut.xb14_0.q)=0 v(xdut.xb14_0.qb)={vdd}
.nodeset v(xdut.xb14_1.q)={vdd} v(xdut.xb14_1.qb)=0
.nodeset v(xdut.xb14_2.q)=0 v(xdut.xb14_2.qb)={vdd}
.nodeset v(xdut.xb14_3.q)={vdd} v(xdut.xb14_3.qb)=0
.nodeset v(xdut.xb15_0.q)={vdd} v(xdut.xb15_0.qb)=0
.nodeset v(xdut.xb15_1.q)={vdd} v(xdut.xb15_1.qb)=0
.nodeset v(xdut.xb15_2.q)={vdd} v(xdut.xb15_2.qb)=0
.nodeset v(xdut.xb15_3.q)={vdd} v(xdut.xb15_3.qb)=0
.nodeset v(dl0)={vdd-0.1} v(dlb0)={vdd-0.1}
.nodeset v(dl1)={vdd-0.1} v(dlb1)={vdd-0.1}
.nodeset v(dl2)={vdd-0.1} v(dlb2)={vdd-0.1}
.nodeset v(dl3)={vdd-0.1} v(dlb3)={vdd-0.1}
.nodeset v(cd)={vdd-0.07} v(cdb)={vdd-0.07} v(so)={vdd-0.2} v(sob)={vdd-0.2}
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
.ic v(xdut.xb15_1.q)={vdd} v(xdut.xb15_1.qb)=0
.ic v(xdut.xb15_2.q)={vdd} v(xdut.xb15_2.qb)=0
.ic v(xdut.xb15_3.q)={vdd} v(xdut.xb15_3.qb)=0
.ic v(dl0)={vdd-0.1} v(dlb0)={vdd-0.1}
.ic v(dl1)={vdd-0.1} v(dlb1)={vdd-0.1}
.ic v(dl2)={vdd-0.1} v(dlb2)={vdd-0.1}
.ic v(dl3)={vdd-0.1} v(dlb3)={vdd-0.1}
.ic v(cd)={vdd-0.07} v(cdb)={vdd-0.07} v(so)={vdd-0.2} v(sob)={vdd-0.2}

.control
tran 2p 7n
let read = v(cdb) - v(cd)
let opposite = v(cd) - v(cdb)
let so_read = v(sob) - v(so)
meas tran wl0_at when v(wl0)={vdd/2} rise=1
meas tran rest_at when read=0.005 rise=1 from=1n
meas tran swing_rest find read at=3.95n
meas tran so_settled find so_read at=3.95n
meas tran wl15_at when v(wl15)={vdd/2} rise=1
meas tran opposite_at when opposite=0.005 rise=1 from=4n
meas tran swing_opposite find opposite at=6.95n
let rest_ps = (rest_at - wl0_at) * 1e12
let opposite_ps = (opposite_at - wl15_at) * 1e12
let swing_rest_mv = swing_rest * 1e3
let swing_opposite_mv = swing_opposite * 1e3
let gain_settled = so_settled / swing_rest
echo "rest_ps = $&rest_ps"
echo "opposite_ps = $&opposite_ps"
echo "swing_rest_mv = $&swing_rest_mv"
echo "swing_opposite_mv = $&swing_opposite_mv"
echo "gain_settled = $&gain_settled"

* READ TIMES from the word line at 50% to CD - CDB at 30 mV and 41 mV of the new data
* (30 mV and 4.5 sigma of the worst offset) and to SO - SOB at 100 mV, the delay row's level
* (architecture, section Control and timing). A level that a read never reaches prints no figure.
let so_opposite = v(so) - v(sob)
meas tran rest_cd30_peak max read from=1n to=4n
if rest_cd30_peak > 0.03
  meas tran rest_cd30_at when read=0.03 rise=1 from=1n
  let rest_cd30_ps = (rest_cd30_at - wl0_at) * 1e12
  echo "rest_cd30_ps = $&rest_cd30_ps"
end
meas tran rest_cd41_peak max read from=1n to=4n
if rest_cd41_peak > 0.041
  meas tran rest_cd41_at when read=0.041 rise=1 from=1n
  let rest_cd41_ps = (rest_cd41_at - wl0_at) * 1e12
  echo "rest_cd41_ps = $&rest_cd41_ps"
end
meas tran rest_so100_peak max so_read from=1n to=4n
if rest_so100_peak > 0.1
  meas tran rest_so100_at when so_read=0.1 rise=1 from=1n
  let rest_so100_ps = (rest_so100_at - wl0_at) * 1e12
  echo "rest_so100_ps = $&rest_so100_ps"
end
meas tran opposite_cd30_peak max opposite from=4n to=7n
if opposite_cd30_peak > 0.03
  meas tran opposite_cd30_at when opposite=0.03 rise=1 from=4n
  let opposite_cd30_ps = (opposite_cd30_at - wl15_at) * 1e12
  echo "opposite_cd30_ps = $&opposite_cd30_ps"
end
meas tran opposite_cd41_peak max opposite from=4n to=7n
if opposite_cd41_peak > 0.041
  meas tran opposite_cd41_at when opposite=0.041 rise=1 from=4n
  let opposite_cd41_ps = (opposite_cd41_at - wl15_at) * 1e12
  echo "opposite_cd41_ps = $&opposite_cd41_ps"
end
meas tran opposite_so100_peak max so_opposite from=4n to=7n
if opposite_so100_peak > 0.1
  meas tran opposite_so100_at when so_opposite=0.1 rise=1 from=4n
  let opposite_so100_ps = (opposite_so100_at - wl15_at) * 1e12
  echo "opposite_so100_ps = $&opposite_so100_ps"
end

* READ NETWORK, settled with the slice's first read
meas tran icell find i(vcellr_) at=3.95n
meas tran iy find i(vysr_) at=3.95n
meas tran dl_level find v(r_dl) at=3.95n
meas tran cd_level find v(r_cd) at=3.95n
meas tran supply find v(vdd) at=3.95n
let cell_ua = icell * 1e6
let r1_kohm = (supply - dl_level) / (icell - iy) / 1e3
let r2_kohm = (cd_level - dl_level) / iy / 1e3
let r3_kohm = (supply - cd_level) / iy / 1e3
echo "cell_ua = $&cell_ua"
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "r3_kohm = $&r3_kohm"

ac lin 1 1g 1g
let c_dl_device_ff = -imag(i(vcdl)) / (2 * pi * 1e9) * 1e15
let c_cd_device_ff = -imag(i(vccd)) / (2 * pi * 1e9) * 1e15
let c_bases_held_ff = -imag(i(vcheld)) / (2 * pi * 1e9) * 1e15
let c_bases_follow_ff = -imag(i(vcfollow)) / (2 * pi * 1e9) * 1e15
echo "c_dl_device_ff = $&c_dl_device_ff"
echo "c_cd_device_ff = $&c_cd_device_ff"
echo "c_bases_held_ff = $&c_bases_held_ff"
echo "c_bases_follow_ff = $&c_bases_follow_ff"
.endc
.end
