v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense bias: XMPS 4 x 8/0.13, XRREF 1/12.5, XMREF1 and XMREF2 5/0.5, XMPDN 0.5/0.13} -260 -440 0 0 0.4 0.4 {}
T {XMREF1 and XMREF2 return on the quiet line VSSA, with their bulk on VSS. The two dummies of their strip have drain, gate and source on VSSA. LVS drops them, so they are not drawn here.} -260 -410 0 0 0.3 0.3 {}
N 20 -280 20 -310 {lab=VDD}
N 20 -220 20 -190 {lab=RT}
N -20 -250 -50 -250 {lab=PD}
N 20 -250 50 -250 {lab=VDD}
N 200 -280 200 -310 {lab=RT}
N 200 -220 200 -190 {lab=NBIAS}
N 20 -80 20 -110 {lab=NBIAS}
N 20 -20 20 10 {lab=VSSA}
N -20 -50 -50 -50 {lab=NBIAS}
N 20 -50 50 -50 {lab=VSS}
N 180 -80 180 -110 {lab=NBIAS}
N 180 -20 180 10 {lab=VSSA}
N 140 -50 110 -50 {lab=NBIAS}
N 180 -50 210 -50 {lab=VSS}
N 340 -80 340 -110 {lab=NBIAS}
N 340 -20 340 10 {lab=VSS}
N 300 -50 270 -50 {lab=PD}
N 340 -50 370 -50 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPS
l=0.13u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -310 3 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -190 1 0 {name=l2 lab=RT}
C {devices/lab_pin.sym} -50 -250 0 0 {name=l3 lab=PD}
C {devices/lab_pin.sym} 50 -250 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/rppd.sym} 200 -250 0 0 {name=RREF
w=1u
l=12.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -310 3 1 {name=l5 lab=RT}
C {devices/lab_pin.sym} 200 -190 1 0 {name=l6 lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MREF1
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -110 3 1 {name=l7 lab=NBIAS}
C {devices/lab_pin.sym} 20 10 1 0 {name=l8 lab=VSSA}
C {devices/lab_pin.sym} -50 -50 0 0 {name=l9 lab=NBIAS}
C {devices/lab_pin.sym} 50 -50 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -50 0 0 {name=MREF2
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -110 3 1 {name=l11 lab=NBIAS}
C {devices/lab_pin.sym} 180 10 1 0 {name=l12 lab=VSSA}
C {devices/lab_pin.sym} 110 -50 0 0 {name=l13 lab=NBIAS}
C {devices/lab_pin.sym} 210 -50 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -50 0 0 {name=MPDN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -110 3 1 {name=l15 lab=NBIAS}
C {devices/lab_pin.sym} 340 10 1 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 270 -50 0 0 {name=l17 lab=PD}
C {devices/lab_pin.sym} 370 -50 0 1 {name=l18 lab=VSS}
C {devices/iopin.sym} -240 -360 0 0 {name=p1 lab=PD}
C {devices/iopin.sym} -240 -340 0 0 {name=p2 lab=NBIAS}
C {devices/iopin.sym} -240 -320 0 0 {name=p3 lab=VSSA}
C {devices/iopin.sym} -240 -300 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -240 -280 0 0 {name=p5 lab=VSS}
