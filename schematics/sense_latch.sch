v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense latch: nMOS pair on SO and SOB, second stage A and B, NAND2 set-reset latch, typed out by schematics/sense_latch.py} -260 -440 0 0 0.4 0.4 {}
T {SE low precharges FS and FR and holds A and B low. SO above SOB sets Q.} -260 -410 0 0 0.3 0.3 {}
T {The pair's end dummies have drain, gate and source on X.} -260 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -180 0 0 {name=MT
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -210 3 1 {name=l4 lab=X}
C {devices/lab_pin.sym} -80 -150 1 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l6 lab=SE}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -180 0 0 {name=MA1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -210 3 1 {name=l9 lab=FS}
C {devices/lab_pin.sym} 140 -150 1 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l11 lab=SO}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 0 {name=MA2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -210 3 1 {name=l14 lab=FS}
C {devices/lab_pin.sym} 360 -150 1 0 {name=l15 lab=X}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l16 lab=SO}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -180 0 0 {name=MA3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -210 3 1 {name=l19 lab=FS}
C {devices/lab_pin.sym} 580 -150 1 0 {name=l20 lab=X}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l21 lab=SO}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -180 0 0 {name=MA4
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -210 3 1 {name=l24 lab=FS}
C {devices/lab_pin.sym} 800 -150 1 0 {name=l25 lab=X}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l26 lab=SO}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -180 0 0 {name=MB1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -210 3 1 {name=l29 lab=FR}
C {devices/lab_pin.sym} 1020 -150 1 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l31 lab=SOB}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 20 0 0 {name=MB2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -10 3 1 {name=l34 lab=FR}
C {devices/lab_pin.sym} -80 50 1 0 {name=l35 lab=X}
C {devices/lab_pin.sym} -120 20 0 0 {name=l36 lab=SOB}
C {devices/lab_pin.sym} -80 20 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 20 0 0 {name=MB3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -10 3 1 {name=l39 lab=FR}
C {devices/lab_pin.sym} 140 50 1 0 {name=l40 lab=X}
C {devices/lab_pin.sym} 100 20 0 0 {name=l41 lab=SOB}
C {devices/lab_pin.sym} 140 20 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 20 0 0 {name=MB4
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -10 3 1 {name=l44 lab=FR}
C {devices/lab_pin.sym} 360 50 1 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 320 20 0 0 {name=l46 lab=SOB}
C {devices/lab_pin.sym} 360 20 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=MD1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -10 3 1 {name=l49 lab=X}
C {devices/lab_pin.sym} 580 50 1 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 540 20 0 0 {name=l51 lab=X}
C {devices/lab_pin.sym} 580 20 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 20 0 0 {name=MD2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -10 3 1 {name=l54 lab=X}
C {devices/lab_pin.sym} 800 50 1 0 {name=l55 lab=X}
C {devices/lab_pin.sym} 760 20 0 0 {name=l56 lab=X}
C {devices/lab_pin.sym} 800 20 0 1 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 20 0 0 {name=MPS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -10 3 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1020 50 1 0 {name=l60 lab=FS}
C {devices/lab_pin.sym} 980 20 0 0 {name=l61 lab=SE}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 220 0 0 {name=MPR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 190 3 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} -80 250 1 0 {name=l65 lab=FR}
C {devices/lab_pin.sym} -120 220 0 0 {name=l66 lab=SE}
C {devices/lab_pin.sym} -80 220 0 1 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 220 0 0 {name=MRA
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 190 3 1 {name=l69 lab=A}
C {devices/lab_pin.sym} 140 250 1 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 100 220 0 0 {name=l71 lab=FS}
C {devices/lab_pin.sym} 140 220 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 220 0 0 {name=MRB
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 190 3 1 {name=l74 lab=B}
C {devices/lab_pin.sym} 360 250 1 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 320 220 0 0 {name=l76 lab=FR}
C {devices/lab_pin.sym} 360 220 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 220 0 0 {name=MNA
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 190 3 1 {name=l79 lab=A}
C {devices/lab_pin.sym} 580 250 1 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 540 220 0 0 {name=l81 lab=B}
C {devices/lab_pin.sym} 580 220 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MNB
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 190 3 1 {name=l84 lab=B}
C {devices/lab_pin.sym} 800 250 1 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 760 220 0 0 {name=l86 lab=A}
C {devices/lab_pin.sym} 800 220 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=MPA
l=0.26u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 190 3 1 {name=l89 lab=T2}
C {devices/lab_pin.sym} 1020 250 1 0 {name=l90 lab=A}
C {devices/lab_pin.sym} 980 220 0 0 {name=l91 lab=B}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 420 0 0 {name=MPB
l=0.26u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 390 3 1 {name=l94 lab=T2}
C {devices/lab_pin.sym} -80 450 1 0 {name=l95 lab=B}
C {devices/lab_pin.sym} -120 420 0 0 {name=l96 lab=A}
C {devices/lab_pin.sym} -80 420 0 1 {name=l97 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 420 0 0 {name=MS1
l=0.26u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 390 3 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 140 450 1 0 {name=l100 lab=T2}
C {devices/lab_pin.sym} 100 420 0 0 {name=l101 lab=SEB}
C {devices/lab_pin.sym} 140 420 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 420 0 0 {name=MS2
l=0.26u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 390 3 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 360 450 1 0 {name=l105 lab=T2}
C {devices/lab_pin.sym} 320 420 0 0 {name=l106 lab=SEB}
C {devices/lab_pin.sym} 360 420 0 1 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 420 0 0 {name=MIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 390 3 1 {name=l109 lab=SEB}
C {devices/lab_pin.sym} 580 450 1 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 540 420 0 0 {name=l111 lab=SE}
C {devices/lab_pin.sym} 580 420 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 420 0 0 {name=MIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 390 3 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 800 450 1 0 {name=l115 lab=SEB}
C {devices/lab_pin.sym} 760 420 0 0 {name=l116 lab=SE}
C {devices/lab_pin.sym} 800 420 0 1 {name=l117 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MSN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 390 3 1 {name=l119 lab=SB}
C {devices/lab_pin.sym} 1020 450 1 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 980 420 0 0 {name=l121 lab=A}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 620 0 0 {name=MSP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 590 3 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} -80 650 1 0 {name=l125 lab=SB}
C {devices/lab_pin.sym} -120 620 0 0 {name=l126 lab=A}
C {devices/lab_pin.sym} -80 620 0 1 {name=l127 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 620 0 0 {name=MRN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 590 3 1 {name=l129 lab=RB}
C {devices/lab_pin.sym} 140 650 1 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 100 620 0 0 {name=l131 lab=B}
C {devices/lab_pin.sym} 140 620 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 620 0 0 {name=MRP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 590 3 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 360 650 1 0 {name=l135 lab=RB}
C {devices/lab_pin.sym} 320 620 0 0 {name=l136 lab=B}
C {devices/lab_pin.sym} 360 620 0 1 {name=l137 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 620 0 0 {name=MQN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 590 3 1 {name=l139 lab=Q}
C {devices/lab_pin.sym} 580 650 1 0 {name=l140 lab=NQ}
C {devices/lab_pin.sym} 540 620 0 0 {name=l141 lab=QB}
C {devices/lab_pin.sym} 580 620 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 620 0 0 {name=MQN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 590 3 1 {name=l144 lab=NQ}
C {devices/lab_pin.sym} 800 650 1 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 760 620 0 0 {name=l146 lab=SB}
C {devices/lab_pin.sym} 800 620 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 620 0 0 {name=MQP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 590 3 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1020 650 1 0 {name=l150 lab=Q}
C {devices/lab_pin.sym} 980 620 0 0 {name=l151 lab=QB}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 820 0 0 {name=MQP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 790 3 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} -80 850 1 0 {name=l155 lab=Q}
C {devices/lab_pin.sym} -120 820 0 0 {name=l156 lab=SB}
C {devices/lab_pin.sym} -80 820 0 1 {name=l157 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 820 0 0 {name=MBN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 790 3 1 {name=l159 lab=QB}
C {devices/lab_pin.sym} 140 850 1 0 {name=l160 lab=NB}
C {devices/lab_pin.sym} 100 820 0 0 {name=l161 lab=Q}
C {devices/lab_pin.sym} 140 820 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 820 0 0 {name=MBN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 790 3 1 {name=l164 lab=NB}
C {devices/lab_pin.sym} 360 850 1 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 320 820 0 0 {name=l166 lab=RB}
C {devices/lab_pin.sym} 360 820 0 1 {name=l167 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 820 0 0 {name=MBP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 790 3 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 580 850 1 0 {name=l170 lab=QB}
C {devices/lab_pin.sym} 540 820 0 0 {name=l171 lab=Q}
C {devices/lab_pin.sym} 580 820 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 820 0 0 {name=MBP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 790 3 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 800 850 1 0 {name=l175 lab=QB}
C {devices/lab_pin.sym} 760 820 0 0 {name=l176 lab=RB}
C {devices/lab_pin.sym} 800 820 0 1 {name=l177 lab=VDD}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=SO}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=SOB}
C {devices/iopin.sym} -240 -260 0 0 {name=p3 lab=SE}
C {devices/iopin.sym} -240 -240 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -240 -220 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -240 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -240 -180 0 0 {name=p7 lab=VSS}
