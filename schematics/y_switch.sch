v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Y switch: sg13_lv_pmos 2.3/0.13, gate Y_B, typed out by schematics/column_cells.py} -260 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -180 0 0 {name=MA
l=0.13u
w=2.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -210 3 1 {name=l2 lab=CD}
C {devices/lab_pin.sym} -80 -150 1 0 {name=l3 lab=DL}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l4 lab=Y_B}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l5 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -180 0 0 {name=MB
l=0.13u
w=2.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -210 3 1 {name=l7 lab=CDB}
C {devices/lab_pin.sym} 140 -150 1 0 {name=l8 lab=DLB}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l9 lab=Y_B}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l10 lab=VDD}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=DL}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=DLB}
C {devices/iopin.sym} -240 -260 0 0 {name=p3 lab=CD}
C {devices/iopin.sym} -240 -240 0 0 {name=p4 lab=CDB}
C {devices/iopin.sym} -240 -220 0 0 {name=p5 lab=Y_B}
C {devices/iopin.sym} -240 -200 0 0 {name=p6 lab=VDD}
