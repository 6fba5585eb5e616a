v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter of 16 fingers; nMOS 0.4, pMOS 0.6 / 0.13 a finger, typed out by schematics/logic.py} -260 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -180 0 0 {name=MN1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -210 3 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} -80 -150 1 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l4 lab=A}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -180 0 0 {name=MP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -210 3 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 140 -150 1 0 {name=l8 lab=Y}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 0 {name=MN2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -210 3 1 {name=l12 lab=Y}
C {devices/lab_pin.sym} 360 -150 1 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -180 0 0 {name=MP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -210 3 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -150 1 0 {name=l18 lab=Y}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l19 lab=A}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -180 0 0 {name=MN3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -210 3 1 {name=l22 lab=Y}
C {devices/lab_pin.sym} 800 -150 1 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l24 lab=A}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=MP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -210 3 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1020 -150 1 0 {name=l28 lab=Y}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l29 lab=A}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -180 0 0 {name=MN4
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -210 3 1 {name=l32 lab=Y}
C {devices/lab_pin.sym} 1240 -150 1 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l34 lab=A}
C {devices/lab_pin.sym} 1240 -180 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -180 0 0 {name=MP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -210 3 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1460 -150 1 0 {name=l38 lab=Y}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l39 lab=A}
C {devices/lab_pin.sym} 1460 -180 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 20 0 0 {name=MN5
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -10 3 1 {name=l42 lab=Y}
C {devices/lab_pin.sym} -80 50 1 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} -120 20 0 0 {name=l44 lab=A}
C {devices/lab_pin.sym} -80 20 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 20 0 0 {name=MP5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -10 3 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 140 50 1 0 {name=l48 lab=Y}
C {devices/lab_pin.sym} 100 20 0 0 {name=l49 lab=A}
C {devices/lab_pin.sym} 140 20 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 20 0 0 {name=MN6
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -10 3 1 {name=l52 lab=Y}
C {devices/lab_pin.sym} 360 50 1 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 320 20 0 0 {name=l54 lab=A}
C {devices/lab_pin.sym} 360 20 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 20 0 0 {name=MP6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -10 3 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 50 1 0 {name=l58 lab=Y}
C {devices/lab_pin.sym} 540 20 0 0 {name=l59 lab=A}
C {devices/lab_pin.sym} 580 20 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 20 0 0 {name=MN7
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -10 3 1 {name=l62 lab=Y}
C {devices/lab_pin.sym} 800 50 1 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 760 20 0 0 {name=l64 lab=A}
C {devices/lab_pin.sym} 800 20 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 20 0 0 {name=MP7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -10 3 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1020 50 1 0 {name=l68 lab=Y}
C {devices/lab_pin.sym} 980 20 0 0 {name=l69 lab=A}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 20 0 0 {name=MN8
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -10 3 1 {name=l72 lab=Y}
C {devices/lab_pin.sym} 1240 50 1 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l74 lab=A}
C {devices/lab_pin.sym} 1240 20 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 20 0 0 {name=MP8
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -10 3 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1460 50 1 0 {name=l78 lab=Y}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l79 lab=A}
C {devices/lab_pin.sym} 1460 20 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 220 0 0 {name=MN9
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 190 3 1 {name=l82 lab=Y}
C {devices/lab_pin.sym} -80 250 1 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} -120 220 0 0 {name=l84 lab=A}
C {devices/lab_pin.sym} -80 220 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 220 0 0 {name=MP9
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 190 3 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 140 250 1 0 {name=l88 lab=Y}
C {devices/lab_pin.sym} 100 220 0 0 {name=l89 lab=A}
C {devices/lab_pin.sym} 140 220 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 220 0 0 {name=MN10
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 190 3 1 {name=l92 lab=Y}
C {devices/lab_pin.sym} 360 250 1 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 320 220 0 0 {name=l94 lab=A}
C {devices/lab_pin.sym} 360 220 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 220 0 0 {name=MP10
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 190 3 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 580 250 1 0 {name=l98 lab=Y}
C {devices/lab_pin.sym} 540 220 0 0 {name=l99 lab=A}
C {devices/lab_pin.sym} 580 220 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MN11
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 190 3 1 {name=l102 lab=Y}
C {devices/lab_pin.sym} 800 250 1 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 760 220 0 0 {name=l104 lab=A}
C {devices/lab_pin.sym} 800 220 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=MP11
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 190 3 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1020 250 1 0 {name=l108 lab=Y}
C {devices/lab_pin.sym} 980 220 0 0 {name=l109 lab=A}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 220 0 0 {name=MN12
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 190 3 1 {name=l112 lab=Y}
C {devices/lab_pin.sym} 1240 250 1 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l114 lab=A}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 220 0 0 {name=MP12
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 190 3 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1460 250 1 0 {name=l118 lab=Y}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l119 lab=A}
C {devices/lab_pin.sym} 1460 220 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 420 0 0 {name=MN13
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 390 3 1 {name=l122 lab=Y}
C {devices/lab_pin.sym} -80 450 1 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} -120 420 0 0 {name=l124 lab=A}
C {devices/lab_pin.sym} -80 420 0 1 {name=l125 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 420 0 0 {name=MP13
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 390 3 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 140 450 1 0 {name=l128 lab=Y}
C {devices/lab_pin.sym} 100 420 0 0 {name=l129 lab=A}
C {devices/lab_pin.sym} 140 420 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 420 0 0 {name=MN14
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 390 3 1 {name=l132 lab=Y}
C {devices/lab_pin.sym} 360 450 1 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 320 420 0 0 {name=l134 lab=A}
C {devices/lab_pin.sym} 360 420 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 420 0 0 {name=MP14
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 390 3 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 580 450 1 0 {name=l138 lab=Y}
C {devices/lab_pin.sym} 540 420 0 0 {name=l139 lab=A}
C {devices/lab_pin.sym} 580 420 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 420 0 0 {name=MN15
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 390 3 1 {name=l142 lab=Y}
C {devices/lab_pin.sym} 800 450 1 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 760 420 0 0 {name=l144 lab=A}
C {devices/lab_pin.sym} 800 420 0 1 {name=l145 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 420 0 0 {name=MP15
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 390 3 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1020 450 1 0 {name=l148 lab=Y}
C {devices/lab_pin.sym} 980 420 0 0 {name=l149 lab=A}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 420 0 0 {name=MN16
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 390 3 1 {name=l152 lab=Y}
C {devices/lab_pin.sym} 1240 450 1 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l154 lab=A}
C {devices/lab_pin.sym} 1240 420 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 420 0 0 {name=MP16
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 390 3 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1460 450 1 0 {name=l158 lab=Y}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l159 lab=A}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l160 lab=VDD}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -240 -260 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -240 -240 0 0 {name=p4 lab=VSS}
