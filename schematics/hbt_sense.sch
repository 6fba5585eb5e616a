v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npn13G2 sense amplifier, typed out by schematics/hbt_sense.py} -420 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} -400 0 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l2 sig_type=std_logic lab=SOB}
C {devices/lab_pin.sym} -420 0 0 0 {name=l3 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} -380 30 0 1 {name=l4 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} -380 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=CDB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 220 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -280 0 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -260 -30 0 1 {name=l12 sig_type=std_logic lab=SOB}
C {devices/lab_pin.sym} -300 0 0 0 {name=l13 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} -260 30 0 1 {name=l14 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} -260 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l17 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 300 0 0 0 {name=l18 sig_type=std_logic lab=CDB}
C {devices/lab_pin.sym} 340 30 0 1 {name=l19 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 340 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -160 0 0 0 {name=QA3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -140 -30 0 1 {name=l22 sig_type=std_logic lab=SOB}
C {devices/lab_pin.sym} -180 0 0 0 {name=l23 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} -140 30 0 1 {name=l24 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} -140 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 0 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l27 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 420 0 0 0 {name=l28 sig_type=std_logic lab=CDB}
C {devices/lab_pin.sym} 460 30 0 1 {name=l29 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 460 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -40 0 0 0 {name=QA4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -20 -30 0 1 {name=l32 sig_type=std_logic lab=SOB}
C {devices/lab_pin.sym} -60 0 0 0 {name=l33 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} -20 30 0 1 {name=l34 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} -20 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l37 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 540 0 0 0 {name=l38 sig_type=std_logic lab=CDB}
C {devices/lab_pin.sym} 580 30 0 1 {name=l39 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 580 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -200 0 0 {name=RA
w=1e-6
l=7.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -400 -230 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 -170 0 1 {name=l43 sig_type=std_logic lab=SOB}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RB
w=1e-6
l=7.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l46 sig_type=std_logic lab=SO}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MSW
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 170 0 1 {name=l48 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} -420 200 0 0 {name=l49 sig_type=std_logic lab=RE}
C {devices/lab_pin.sym} -380 230 0 1 {name=l50 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -380 200 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MT1
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 170 0 1 {name=l53 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -220 200 0 0 {name=l54 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -180 230 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -180 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 200 0 0 {name=MT2
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -60 170 0 1 {name=l58 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -100 200 0 0 {name=l59 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -60 230 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -60 200 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MTD1
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 170 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 80 200 0 0 {name=l64 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 120 230 0 1 {name=l65 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 120 200 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=MTD2
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 170 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 200 200 0 0 {name=l69 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 240 230 0 1 {name=l70 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 240 200 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=CD}
C {devices/iopin.sym} -600 -280 0 0 {name=p2 lab=CDB}
C {devices/iopin.sym} -600 -260 0 0 {name=p3 lab=SO}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=SOB}
C {devices/iopin.sym} -600 -220 0 0 {name=p5 lab=RE}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=NBIAS}
C {devices/iopin.sym} -600 -180 0 0 {name=p7 lab=VSSA}
C {devices/iopin.sym} -600 -160 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -600 -140 0 0 {name=p9 lab=VSS}
