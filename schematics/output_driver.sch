v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Buffer: an inverter of 1 finger (X = not A) driving one of 4 fingers (Y = not X); nMOS 0.4, pMOS 0.6 / 0.13 a finger, typed out by schematics/logic.py} -260 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -180 0 0 {name=MN1_1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -210 3 1 {name=l2 lab=X}
C {devices/lab_pin.sym} -80 -150 1 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l4 lab=A}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -180 0 0 {name=MP1_1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -210 3 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 140 -150 1 0 {name=l8 lab=X}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 0 {name=MN2_1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -210 3 1 {name=l12 lab=Y}
C {devices/lab_pin.sym} 360 -150 1 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -180 0 0 {name=MP2_1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -210 3 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -150 1 0 {name=l18 lab=Y}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l19 lab=X}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -180 0 0 {name=MN2_2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -210 3 1 {name=l22 lab=Y}
C {devices/lab_pin.sym} 800 -150 1 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l24 lab=X}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=MP2_2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -210 3 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1020 -150 1 0 {name=l28 lab=Y}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l29 lab=X}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -180 0 0 {name=MN2_3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -210 3 1 {name=l32 lab=Y}
C {devices/lab_pin.sym} 1240 -150 1 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 1240 -180 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -180 0 0 {name=MP2_3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -210 3 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1460 -150 1 0 {name=l38 lab=Y}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l39 lab=X}
C {devices/lab_pin.sym} 1460 -180 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 20 0 0 {name=MN2_4
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -10 3 1 {name=l42 lab=Y}
C {devices/lab_pin.sym} -80 50 1 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} -120 20 0 0 {name=l44 lab=X}
C {devices/lab_pin.sym} -80 20 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 20 0 0 {name=MP2_4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -10 3 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 140 50 1 0 {name=l48 lab=Y}
C {devices/lab_pin.sym} 100 20 0 0 {name=l49 lab=X}
C {devices/lab_pin.sym} 140 20 0 1 {name=l50 lab=VDD}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -240 -260 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -240 -240 0 0 {name=p4 lab=VSS}
