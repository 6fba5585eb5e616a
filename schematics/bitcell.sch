v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell: access 0.30/0.13, pull-down 0.54/0.13, pull-up 0.30/0.13} -460 -260 0 0 0.4 0.4 {}
N -380 -30 -380 -60 {lab=BL}
N -420 0 -450 0 {lab=WL}
N -380 0 -350 0 {lab=VSS}
N -380 30 -380 60 {lab=Q}
N -380 60 -180 60 {lab=Q}
N -180 -70 -180 70 {lab=Q}
N -180 -130 -180 -160 {lab=VDD}
N -180 -100 -150 -100 {lab=VDD}
N -180 130 -180 160 {lab=VSS}
N -180 100 -150 100 {lab=VSS}
N -220 -100 -250 -100 {lab=QB}
N -220 100 -250 100 {lab=QB}
N -250 -100 -250 100 {lab=QB}
N 180 -70 180 70 {lab=QB}
N 180 -130 180 -160 {lab=VDD}
N 180 -100 150 -100 {lab=VDD}
N 180 130 180 160 {lab=VSS}
N 180 100 150 100 {lab=VSS}
N 220 -100 250 -100 {lab=Q}
N 220 100 250 100 {lab=Q}
N 250 -100 250 100 {lab=Q}
N 380 -30 380 -60 {lab=BLB}
N 420 0 450 0 {lab=WL}
N 380 0 350 0 {lab=VSS}
N 380 30 380 60 {lab=QB}
N 380 60 180 60 {lab=QB}
N -250 0 -280 0 {lab=QB}
N 250 0 280 0 {lab=Q}
N -180 0 -140 0 {lab=Q}
N 180 0 140 0 {lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPUL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MPDL
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MAXL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 1 {name=MPUR
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 1 {name=MPDR
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 1 {name=MAXR
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -60 3 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} -450 0 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} -350 0 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -180 -160 3 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -150 -100 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -180 160 1 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -150 100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 180 -160 3 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 150 -100 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 160 1 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 150 100 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 380 -60 3 1 {name=l12 lab=BLB}
C {devices/lab_pin.sym} 450 0 0 1 {name=l13 lab=WL}
C {devices/lab_pin.sym} 350 0 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -280 0 0 0 {name=l15 lab=QB}
C {devices/lab_pin.sym} 280 0 0 1 {name=l16 lab=Q}
C {devices/lab_pin.sym} -140 0 0 1 {name=l17 lab=Q}
C {devices/lab_pin.sym} 140 0 0 0 {name=l18 lab=QB}
C {devices/iopin.sym} -440 -220 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -440 -200 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -440 -180 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -440 -160 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -440 -140 0 0 {name=p5 lab=VSS}
