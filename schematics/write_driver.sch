v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver: WD = NAND(WE, not D), WDB = NAND(WE, D); nMOS 4 x 0.5/0.13 a device, pMOS 4 x 0.3/0.13, typed out by schematics/write_driver.py} -260 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -180 0 0 {name=MNWDB_D1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -210 3 1 {name=l2 lab=WDB}
C {devices/lab_pin.sym} -80 -150 1 0 {name=l3 lab=WDB_M1}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l4 lab=D}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -180 0 0 {name=MNWDB_WE1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -210 3 1 {name=l7 lab=WDB_M1}
C {devices/lab_pin.sym} 140 -150 1 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l9 lab=WE}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 0 {name=MNWDB_D2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -210 3 1 {name=l12 lab=WDB}
C {devices/lab_pin.sym} 360 -150 1 0 {name=l13 lab=WDB_M2}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -180 0 0 {name=MNWDB_WE2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -210 3 1 {name=l17 lab=WDB_M2}
C {devices/lab_pin.sym} 580 -150 1 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l19 lab=WE}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -180 0 0 {name=MNWDB_D3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -210 3 1 {name=l22 lab=WDB}
C {devices/lab_pin.sym} 800 -150 1 0 {name=l23 lab=WDB_M3}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l24 lab=D}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -180 0 0 {name=MNWDB_WE3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -210 3 1 {name=l27 lab=WDB_M3}
C {devices/lab_pin.sym} 1020 -150 1 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l29 lab=WE}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -180 0 0 {name=MNWDB_D4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -210 3 1 {name=l32 lab=WDB}
C {devices/lab_pin.sym} 1240 -150 1 0 {name=l33 lab=WDB_M4}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l34 lab=D}
C {devices/lab_pin.sym} 1240 -180 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -180 0 0 {name=MNWDB_WE4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -210 3 1 {name=l37 lab=WDB_M4}
C {devices/lab_pin.sym} 1460 -150 1 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l39 lab=WE}
C {devices/lab_pin.sym} 1460 -180 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 20 0 0 {name=MPWDB_D1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -10 3 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} -80 50 1 0 {name=l43 lab=WDB}
C {devices/lab_pin.sym} -120 20 0 0 {name=l44 lab=D}
C {devices/lab_pin.sym} -80 20 0 1 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 20 0 0 {name=MPWDB_WE1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -10 3 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 140 50 1 0 {name=l48 lab=WDB}
C {devices/lab_pin.sym} 100 20 0 0 {name=l49 lab=WE}
C {devices/lab_pin.sym} 140 20 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 20 0 0 {name=MPWDB_D2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -10 3 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 360 50 1 0 {name=l53 lab=WDB}
C {devices/lab_pin.sym} 320 20 0 0 {name=l54 lab=D}
C {devices/lab_pin.sym} 360 20 0 1 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 20 0 0 {name=MPWDB_WE2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -10 3 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 50 1 0 {name=l58 lab=WDB}
C {devices/lab_pin.sym} 540 20 0 0 {name=l59 lab=WE}
C {devices/lab_pin.sym} 580 20 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 20 0 0 {name=MPWDB_D3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -10 3 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 800 50 1 0 {name=l63 lab=WDB}
C {devices/lab_pin.sym} 760 20 0 0 {name=l64 lab=D}
C {devices/lab_pin.sym} 800 20 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 20 0 0 {name=MPWDB_WE3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -10 3 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1020 50 1 0 {name=l68 lab=WDB}
C {devices/lab_pin.sym} 980 20 0 0 {name=l69 lab=WE}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 20 0 0 {name=MPWDB_D4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -10 3 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1240 50 1 0 {name=l73 lab=WDB}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l74 lab=D}
C {devices/lab_pin.sym} 1240 20 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 20 0 0 {name=MPWDB_WE4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -10 3 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1460 50 1 0 {name=l78 lab=WDB}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l79 lab=WE}
C {devices/lab_pin.sym} 1460 20 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 220 0 0 {name=MNWD_DB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 190 3 1 {name=l82 lab=WD}
C {devices/lab_pin.sym} -80 250 1 0 {name=l83 lab=WD_M1}
C {devices/lab_pin.sym} -120 220 0 0 {name=l84 lab=DB}
C {devices/lab_pin.sym} -80 220 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 220 0 0 {name=MNWD_WE1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 190 3 1 {name=l87 lab=WD_M1}
C {devices/lab_pin.sym} 140 250 1 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 100 220 0 0 {name=l89 lab=WE}
C {devices/lab_pin.sym} 140 220 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 220 0 0 {name=MNWD_DB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 190 3 1 {name=l92 lab=WD}
C {devices/lab_pin.sym} 360 250 1 0 {name=l93 lab=WD_M2}
C {devices/lab_pin.sym} 320 220 0 0 {name=l94 lab=DB}
C {devices/lab_pin.sym} 360 220 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 220 0 0 {name=MNWD_WE2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 190 3 1 {name=l97 lab=WD_M2}
C {devices/lab_pin.sym} 580 250 1 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 540 220 0 0 {name=l99 lab=WE}
C {devices/lab_pin.sym} 580 220 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MNWD_DB3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 190 3 1 {name=l102 lab=WD}
C {devices/lab_pin.sym} 800 250 1 0 {name=l103 lab=WD_M3}
C {devices/lab_pin.sym} 760 220 0 0 {name=l104 lab=DB}
C {devices/lab_pin.sym} 800 220 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MNWD_WE3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 190 3 1 {name=l107 lab=WD_M3}
C {devices/lab_pin.sym} 1020 250 1 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 980 220 0 0 {name=l109 lab=WE}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 220 0 0 {name=MNWD_DB4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 190 3 1 {name=l112 lab=WD}
C {devices/lab_pin.sym} 1240 250 1 0 {name=l113 lab=WD_M4}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l114 lab=DB}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 220 0 0 {name=MNWD_WE4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 190 3 1 {name=l117 lab=WD_M4}
C {devices/lab_pin.sym} 1460 250 1 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l119 lab=WE}
C {devices/lab_pin.sym} 1460 220 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 420 0 0 {name=MPWD_DB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 390 3 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} -80 450 1 0 {name=l123 lab=WD}
C {devices/lab_pin.sym} -120 420 0 0 {name=l124 lab=DB}
C {devices/lab_pin.sym} -80 420 0 1 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 420 0 0 {name=MPWD_WE1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 390 3 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 140 450 1 0 {name=l128 lab=WD}
C {devices/lab_pin.sym} 100 420 0 0 {name=l129 lab=WE}
C {devices/lab_pin.sym} 140 420 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 420 0 0 {name=MPWD_DB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 390 3 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 360 450 1 0 {name=l133 lab=WD}
C {devices/lab_pin.sym} 320 420 0 0 {name=l134 lab=DB}
C {devices/lab_pin.sym} 360 420 0 1 {name=l135 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 420 0 0 {name=MPWD_WE2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 390 3 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 580 450 1 0 {name=l138 lab=WD}
C {devices/lab_pin.sym} 540 420 0 0 {name=l139 lab=WE}
C {devices/lab_pin.sym} 580 420 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 420 0 0 {name=MPWD_DB3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 390 3 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 800 450 1 0 {name=l143 lab=WD}
C {devices/lab_pin.sym} 760 420 0 0 {name=l144 lab=DB}
C {devices/lab_pin.sym} 800 420 0 1 {name=l145 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 420 0 0 {name=MPWD_WE3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 390 3 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1020 450 1 0 {name=l148 lab=WD}
C {devices/lab_pin.sym} 980 420 0 0 {name=l149 lab=WE}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 420 0 0 {name=MPWD_DB4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 390 3 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 1240 450 1 0 {name=l153 lab=WD}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l154 lab=DB}
C {devices/lab_pin.sym} 1240 420 0 1 {name=l155 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 420 0 0 {name=MPWD_WE4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 390 3 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1460 450 1 0 {name=l158 lab=WD}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l159 lab=WE}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 620 0 0 {name=MNINV
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 590 3 1 {name=l162 lab=DB}
C {devices/lab_pin.sym} -80 650 1 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} -120 620 0 0 {name=l164 lab=D}
C {devices/lab_pin.sym} -80 620 0 1 {name=l165 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 620 0 0 {name=MPINV
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 590 3 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 140 650 1 0 {name=l168 lab=DB}
C {devices/lab_pin.sym} 100 620 0 0 {name=l169 lab=D}
C {devices/lab_pin.sym} 140 620 0 1 {name=l170 lab=VDD}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=WE}
C {devices/iopin.sym} -240 -260 0 0 {name=p3 lab=WD}
C {devices/iopin.sym} -240 -240 0 0 {name=p4 lab=WDB}
C {devices/iopin.sym} -240 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -240 -200 0 0 {name=p6 lab=VSS}
