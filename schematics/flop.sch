v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rising-edge D flop: transmission-gate master (open while CK is low) and slave (open while CK is high), clocked-inverter feedback, typed out by schematics/flop.py} -260 -440 0 0 0.4 0.4 {}
T {CKB and CKI are the flop's own clock inverters. The master takes CKB and CKI, the slave CK and CKB.} -260 -410 0 0 0.3 0.3 {}
T {Q follows D through DB, M, MB, S and SB.} -260 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -180 0 0 {name=MNCK1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -210 3 1 {name=l4 lab=CKB}
C {devices/lab_pin.sym} -80 -150 1 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -180 0 0 {name=MPCK1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -210 3 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 140 -150 1 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l11 lab=CK}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 0 {name=MNCK2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -210 3 1 {name=l14 lab=CKI}
C {devices/lab_pin.sym} 360 -150 1 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l16 lab=CKB}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -180 0 0 {name=MPCK2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -210 3 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 580 -150 1 0 {name=l20 lab=CKI}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l21 lab=CKB}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -180 0 0 {name=MND
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -210 3 1 {name=l24 lab=DB}
C {devices/lab_pin.sym} 800 -150 1 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l26 lab=D}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=MPD
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -210 3 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1020 -150 1 0 {name=l30 lab=DB}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l31 lab=D}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -180 0 0 {name=MNTM
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -210 3 1 {name=l34 lab=M}
C {devices/lab_pin.sym} 1240 -150 1 0 {name=l35 lab=DB}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l36 lab=CKB}
C {devices/lab_pin.sym} 1240 -180 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -180 0 0 {name=MPTM
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -210 3 1 {name=l39 lab=DB}
C {devices/lab_pin.sym} 1460 -150 1 0 {name=l40 lab=M}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l41 lab=CKI}
C {devices/lab_pin.sym} 1460 -180 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 20 0 0 {name=MNFM
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -10 3 1 {name=l44 lab=M}
C {devices/lab_pin.sym} -80 50 1 0 {name=l45 lab=NM}
C {devices/lab_pin.sym} -120 20 0 0 {name=l46 lab=MB}
C {devices/lab_pin.sym} -80 20 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 20 0 0 {name=MNCM
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -10 3 1 {name=l49 lab=NM}
C {devices/lab_pin.sym} 140 50 1 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 100 20 0 0 {name=l51 lab=CKI}
C {devices/lab_pin.sym} 140 20 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 20 0 0 {name=MPFM
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -10 3 1 {name=l54 lab=PM}
C {devices/lab_pin.sym} 360 50 1 0 {name=l55 lab=M}
C {devices/lab_pin.sym} 320 20 0 0 {name=l56 lab=MB}
C {devices/lab_pin.sym} 360 20 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 20 0 0 {name=MPCM
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -10 3 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 580 50 1 0 {name=l60 lab=PM}
C {devices/lab_pin.sym} 540 20 0 0 {name=l61 lab=CKB}
C {devices/lab_pin.sym} 580 20 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 20 0 0 {name=MNM
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -10 3 1 {name=l64 lab=MB}
C {devices/lab_pin.sym} 800 50 1 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 760 20 0 0 {name=l66 lab=M}
C {devices/lab_pin.sym} 800 20 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 20 0 0 {name=MPM
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -10 3 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1020 50 1 0 {name=l70 lab=MB}
C {devices/lab_pin.sym} 980 20 0 0 {name=l71 lab=M}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 20 0 0 {name=MNTS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -10 3 1 {name=l74 lab=S}
C {devices/lab_pin.sym} 1240 50 1 0 {name=l75 lab=MB}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l76 lab=CK}
C {devices/lab_pin.sym} 1240 20 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 20 0 0 {name=MPTS
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -10 3 1 {name=l79 lab=MB}
C {devices/lab_pin.sym} 1460 50 1 0 {name=l80 lab=S}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l81 lab=CKB}
C {devices/lab_pin.sym} 1460 20 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 220 0 0 {name=MNFS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 190 3 1 {name=l84 lab=S}
C {devices/lab_pin.sym} -80 250 1 0 {name=l85 lab=NS}
C {devices/lab_pin.sym} -120 220 0 0 {name=l86 lab=SB}
C {devices/lab_pin.sym} -80 220 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 220 0 0 {name=MNCS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 190 3 1 {name=l89 lab=NS}
C {devices/lab_pin.sym} 140 250 1 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 100 220 0 0 {name=l91 lab=CKB}
C {devices/lab_pin.sym} 140 220 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 220 0 0 {name=MPFS
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 190 3 1 {name=l94 lab=PS}
C {devices/lab_pin.sym} 360 250 1 0 {name=l95 lab=S}
C {devices/lab_pin.sym} 320 220 0 0 {name=l96 lab=SB}
C {devices/lab_pin.sym} 360 220 0 1 {name=l97 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 220 0 0 {name=MPCS
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 190 3 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 580 250 1 0 {name=l100 lab=PS}
C {devices/lab_pin.sym} 540 220 0 0 {name=l101 lab=CK}
C {devices/lab_pin.sym} 580 220 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MNS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 190 3 1 {name=l104 lab=SB}
C {devices/lab_pin.sym} 800 250 1 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 760 220 0 0 {name=l106 lab=S}
C {devices/lab_pin.sym} 800 220 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=MPS
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 190 3 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1020 250 1 0 {name=l110 lab=SB}
C {devices/lab_pin.sym} 980 220 0 0 {name=l111 lab=S}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 220 0 0 {name=MNQ1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 190 3 1 {name=l114 lab=Q}
C {devices/lab_pin.sym} 1240 250 1 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l116 lab=SB}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l117 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 220 0 0 {name=MPQ1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 190 3 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1460 250 1 0 {name=l120 lab=Q}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l121 lab=SB}
C {devices/lab_pin.sym} 1460 220 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 420 0 0 {name=MNQ2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 390 3 1 {name=l124 lab=Q}
C {devices/lab_pin.sym} -80 450 1 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} -120 420 0 0 {name=l126 lab=SB}
C {devices/lab_pin.sym} -80 420 0 1 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 420 0 0 {name=MPQ2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 390 3 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 140 450 1 0 {name=l130 lab=Q}
C {devices/lab_pin.sym} 100 420 0 0 {name=l131 lab=SB}
C {devices/lab_pin.sym} 140 420 0 1 {name=l132 lab=VDD}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=CK}
C {devices/iopin.sym} -240 -260 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -240 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -240 -220 0 0 {name=p5 lab=VSS}
