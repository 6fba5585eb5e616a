v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DL loads: sg13_lv_pmos 2 x 1/0.3 a side, gate LOAD_B, typed out by schematics/column_cells.py} -260 -440 0 0 0.4 0.4 {}
T {The end dummies of the A B B A strip share their drain with DL and have their gates on VDD.} -260 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -180 0 0 {name=MA1
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -210 3 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -80 -150 1 0 {name=l4 lab=DL}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l5 lab=LOAD_B}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -180 0 0 {name=MA2
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -210 3 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 140 -150 1 0 {name=l9 lab=DL}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l10 lab=LOAD_B}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l11 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -180 0 0 {name=MB1
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -210 3 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 360 -150 1 0 {name=l14 lab=DLB}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l15 lab=LOAD_B}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -180 0 0 {name=MB2
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -210 3 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 580 -150 1 0 {name=l19 lab=DLB}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l20 lab=LOAD_B}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 20 0 0 {name=MD1
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -10 3 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} -80 50 1 0 {name=l24 lab=DL}
C {devices/lab_pin.sym} -120 20 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -80 20 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 20 0 0 {name=MD2
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -10 3 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 140 50 1 0 {name=l29 lab=DL}
C {devices/lab_pin.sym} 100 20 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 140 20 0 1 {name=l31 lab=VDD}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=DL}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=DLB}
C {devices/iopin.sym} -240 -260 0 0 {name=p3 lab=LOAD_B}
C {devices/iopin.sym} -240 -240 0 0 {name=p4 lab=VDD}
