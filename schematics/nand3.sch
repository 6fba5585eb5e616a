v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND3: Y = NAND(A, B, C); nMOS 0.5, pMOS 0.45 / 0.13, typed out by schematics/logic.py} -260 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -180 0 0 {name=MNA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -210 3 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} -80 -150 1 0 {name=l3 lab=N1}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l4 lab=A}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -180 0 0 {name=MNB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -210 3 1 {name=l7 lab=N1}
C {devices/lab_pin.sym} 140 -150 1 0 {name=l8 lab=N2}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l9 lab=B}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 0 {name=MNC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -210 3 1 {name=l12 lab=N2}
C {devices/lab_pin.sym} 360 -150 1 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l14 lab=C}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -180 0 0 {name=MPA
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -210 3 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -150 1 0 {name=l18 lab=Y}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l19 lab=A}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -180 0 0 {name=MPB
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -210 3 1 {name=l22 lab=Y}
C {devices/lab_pin.sym} 800 -150 1 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l24 lab=B}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=MPC
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -210 3 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1020 -150 1 0 {name=l28 lab=Y}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l29 lab=C}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l30 lab=VDD}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -240 -260 0 0 {name=p3 lab=C}
C {devices/iopin.sym} -240 -240 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -240 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -240 -200 0 0 {name=p6 lab=VSS}
